"""The channel at one corner, from its block runs: response, noise, comparator and DAC."""

from dataclasses import dataclass, field

import numpy as np

from model.sensor import Array

NOISE_BAND = (10e3, 500e6)   # the band of the .noise estimate
CALIBRATION_MARGIN = 9       # codes between the trip code and the threshold code, as the logic has it


def trip_code(thresholds, baseline, fall):
    """The lowest code at which hit is high on the baseline, as the search finds it, or None."""
    high = np.nonzero(baseline - np.asarray(thresholds) < fall)[0]
    return int(high[0]) if high.size else None


@dataclass
class Channel:
    """Small-signal channel from anode current to shaped, and the discriminator behind it.

    frequency is the uniform .ac grid (df, 2 df, ... N df) and transimpedance the complex
    v(shaped)/i(anode) on it, dc_transimpedance the .tf value at 0 Hz. The noise densities are
    in V/sqrt(Hz) on noise_frequency. thresholds holds thr at each code, fall and rise the
    levels of shaped minus thr at which hit rises and falls again.
    """

    frequency: np.ndarray
    transimpedance: np.ndarray
    dc_transimpedance: float
    noise_frequency: np.ndarray
    noise_shaped: np.ndarray
    noise_comparator: np.ndarray
    baseline: float
    thresholds: np.ndarray
    fall: float
    rise: float
    delay: float
    cell: Array = field(default_factory=Array)

    # RESPONSE
    @property
    def step(self):
        """Sample time of the response, 1 / (2 N df)."""
        return 1.0 / (2 * self.frequency.size * self.frequency[0])

    def response(self, current_spectrum):
        """Change at shaped for an anode current given as its spectrum on the .ac grid and at 0 Hz.

        v(t) = integral of Z(f) I(f) exp(j 2 pi f t) df over both signs of f, as an inverse real FFT.
        """
        spectrum = np.concatenate(([self.dc_transimpedance * current_spectrum[0].real],
                                   self.transimpedance * current_spectrum[1:]))
        size = 2 * self.frequency.size
        wave = np.fft.irfft(spectrum, n=size) * size * self.frequency[0]
        return np.arange(size) * self.step, wave

    def pulse(self):
        """The one-photoelectron pulse at shaped, from one avalanche at t = 0."""
        grid = np.concatenate(([0.0], self.frequency))
        return self.response(self.cell.anode_current(grid))

    @property
    def a1(self):
        """Depth of the one-photoelectron pulse under the baseline."""
        return -float(np.min(self.pulse()[1]))

    def baseline_shift(self, rate):
        """Mean shift of shaped under a steady rate of photoelectrons (Campbell): rate Q Z(0)."""
        return rate * self.cell.charge * self.dc_transimpedance

    # NOISE
    def noise_rms(self, density):
        band = (self.noise_frequency >= NOISE_BAND[0]) & (self.noise_frequency <= NOISE_BAND[1])
        return float(np.sqrt(np.trapezoid(density[band] ** 2, self.noise_frequency[band])))

    @property
    def sigma_shaped(self):
        return self.noise_rms(self.noise_shaped)

    @property
    def sigma_comparator(self):
        return self.noise_rms(self.noise_comparator)

    def crossing_rate(self, depth):
        """Rice's rate of downward crossings of shaped minus thr through -depth, from noise alone."""
        band = (self.noise_frequency >= NOISE_BAND[0]) & (self.noise_frequency <= NOISE_BAND[1])
        power = self.noise_comparator[band] ** 2
        frequency = self.noise_frequency[band]
        nu0 = np.sqrt(np.trapezoid(frequency ** 2 * power, frequency) / np.trapezoid(power, frequency))
        sigma = self.sigma_comparator
        return nu0 * np.exp(-np.asarray(depth) ** 2 / (2 * sigma ** 2))

    def noise_record(self, rng, size, density=None):
        """Gaussian noise sampled at self.step with the one-sided density given (V/sqrt(Hz)).

        White noise of unit variance has the density 2/fs on one side, so its spectrum is
        scaled by sqrt(S(f) fs / 2). Outside the .noise band the record holds nothing.
        """
        density = self.noise_comparator if density is None else density
        rate = 1.0 / self.step
        frequency = np.fft.rfftfreq(size, self.step)
        inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        power = np.zeros(frequency.size)
        power[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(self.noise_frequency),
                                         np.log(density ** 2)))
        white = np.fft.rfft(rng.standard_normal(size))
        return np.fft.irfft(white * np.sqrt(power * rate / 2.0), n=size)

    # DISCRIMINATOR
    @property
    def lsb(self):
        return float(np.mean(np.diff(self.thresholds)))

    @property
    def trip_code(self):
        trip = trip_code(self.thresholds, self.baseline, self.fall)
        return self.thresholds.size - 1 if trip is None else trip

    @property
    def code(self):
        """The threshold code, clamped at 0 as the logic clamps it."""
        return max(self.trip_code - CALIBRATION_MARGIN, 0)

    def depth(self, code):
        """How far shaped must fall under the baseline to set hit at a code."""
        return self.baseline - self.thresholds[code] - self.fall

    @property
    def hysteresis(self):
        return self.rise - self.fall
