"""Long records on the model: the photoelectron spectrum and the count rate against threshold."""

import numpy as np

from model import measure, photons

GATE = 400e-9        # gate of the multichannel analyser (Planar CMOS analog SiPMs, section IV.B)
SUPPORT = 600e-9     # a pulse has decayed under a thousandth of A1 by then
LEAD = SUPPORT       # dark pulses this long before a gate still reach into it


class Sensor:
    """The array with a fixed map of cell gains, firing through its photon statistics."""

    def __init__(self, rng, cell, stats=photons.Statistics()):
        self.rng = rng
        self.cell = cell
        self.stats = stats
        self.gain = 1.0 + cell.gain_spread * rng.standard_normal(photons.CELLS)

    def burst(self, primaries):
        """(time, size in photoelectrons) of every avalanche that the primaries set off."""
        events = photons.avalanche(self.rng, self.stats, primaries, self.cell.recharge)
        return [(time, swing * self.gain[cell]) for cell, time, swing in events]


def superpose(time, pulse, parts, grid):
    """The sum of pulses scaled and delayed by parts, (time, size), on grid.

    The pulse is cut at SUPPORT, because the end of the inverse FFT's record holds its wrap.
    """
    keep = time < SUPPORT
    time, pulse = time[keep], pulse[keep]
    wave = np.zeros(grid.size)
    for start, size in parts:
        wave += size * np.interp(grid - start, time, pulse, left=0.0, right=0.0)
    return wave


def spectrum(channel, rng, events, mean_photons):
    """Peak amplitudes at shaped, in volts, of gated events under faint pulsed illumination.

    Each gate holds a Poisson number of photons at t = 0 on distinct random cells and the
    dark pulses of its span. The gates take the mean numbers of photons in mean_photons in
    turn, as a spectrum summed over two optical powers (Planar CMOS analog SiPMs, section IV.B,
    Figure 11) fills both its first and its fifteenth peak. The analyser takes the deepest point
    of shaped in the gate.
    """
    time, pulse = channel.pulse()
    sensor = Sensor(rng, channel.cell)
    sigma = channel.sigma_shaped
    a1 = channel.a1
    grid = np.arange(0.0, GATE, channel.step)
    amplitudes = np.empty(events)
    for index in range(events):
        count = min(rng.poisson(mean_photons[index % len(mean_photons)]), photons.CELLS)
        primaries = [(cell, 0.0) for cell in rng.choice(photons.CELLS, count, replace=False)]
        dark = rng.poisson(sensor.stats.dark_rate * (GATE + LEAD))
        primaries += [(int(rng.integers(photons.CELLS)), float(rng.uniform(-LEAD, GATE)))
                      for _ in range(dark)]
        parts = sensor.burst(primaries) if primaries else []
        amplitudes[index] = deepest(parts, a1, time, pulse, grid) + sigma * rng.standard_normal()
    return amplitudes


def deepest(parts, a1, time, pulse, grid):
    """Deepest point under the baseline of the pulses in parts on grid: A1 times their sum where
    they all start at t = 0, else the superposed waveform's minimum."""
    if all(start == 0.0 for start, _ in parts):
        return a1 * sum(size for _, size in parts)
    return -float(np.min(superpose(time, pulse, parts, grid)))


def count_rate(channel, rng, duration, codes):
    """Dark counts a second at each code over a record of the given duration, the threshold
    depths of the codes, and the number of primary dark avalanches in the record.

    Pulses that overlap are simulated together with noise from the .noise density; the quiet
    time between them adds Rice's rate of noise crossings.
    """
    time, pulse = channel.pulse()
    sensor = Sensor(rng, channel.cell)
    depths = np.array([channel.depth(code) for code in codes])
    primaries = np.sort(rng.uniform(0.0, duration, rng.poisson(sensor.stats.dark_rate * duration)))

    parts = []
    for start in primaries:
        parts += sensor.burst([(int(rng.integers(photons.CELLS)), float(start))])
    parts.sort()

    counts = np.zeros(len(codes), dtype=int)
    busy = 0.0
    noise = channel.noise_record(rng, 1 << 20)
    for cluster in clusters_of(parts):
        grid = np.arange(cluster[0][0] - 20e-9, cluster[-1][0] + SUPPORT, channel.step)
        offset = int(rng.integers(noise.size - grid.size))
        wave = superpose(time, pulse, cluster, grid) + noise[offset:offset + grid.size]
        counts += measure.count_crossings(wave, depths, channel.hysteresis)
        busy += grid[-1] - grid[0]
    quiet = max(duration - busy, 0.0)
    return counts / duration + channel.crossing_rate(depths) * quiet / duration, depths, primaries.size


def linearity(channel, rng, events, counts):
    """Mean and rms peak amplitude at shaped, in volts, for each number of photons in counts.

    Each event puts that many photons at t = 0 on distinct random cells, with no dark pulses;
    crosstalk fires neighbours at once, but never a cell that has fired, afterpulses follow as
    in the spectrum, and the cell gains are a fixed map.
    The channel is the small-signal one, so these records hold the sensor's share of the
    linearity; the channel's own large-signal share is the transistors' linearity bench.
    """
    time, pulse = channel.pulse()
    sensor = Sensor(rng, channel.cell)
    a1, sigma = channel.a1, channel.sigma_shaped
    grid = np.arange(0.0, GATE, channel.step)
    means, spreads = np.empty(len(counts)), np.empty(len(counts))
    for row, count in enumerate(counts):
        peaks = np.empty(events)
        for index in range(events):
            cells = rng.choice(photons.CELLS, count, replace=False)
            parts = sensor.burst([(int(cell), 0.0) for cell in cells])
            peaks[index] = deepest(parts, a1, time, pulse, grid) + sigma * rng.standard_normal()
        means[row], spreads[row] = peaks.mean(), peaks.std()
    return means, spreads


def window_counts(channel, rng, rate, window, spans, windows):
    """Mean counts a measurement window under steady light, over the whole window and inside each span.

    Each window holds Poisson light at rate photoelectrons a second on random cells and the
    sensor's dark counts, from LEAD before its start, with crosstalk and afterpulses. The
    comparator runs at the calibrated threshold with its hysteresis and noise, and a count is the
    instant at which it sets. spans are (start, stop) from the window's start: the dead time of a
    wake or a recalibration, in which the channel's hit stays low and those counts are lost.
    """
    time, pulse = channel.pulse()
    keep = time < SUPPORT
    pulse = pulse[keep]
    step = channel.step
    depth = channel.depth(channel.code)
    noise = channel.noise_record(rng, 1 << 20)
    sensor = Sensor(rng, channel.cell)
    whole, inside = 0, np.zeros(len(spans), dtype=int)
    for _ in range(windows):
        light = rng.poisson(rate * (window + LEAD))
        dark = rng.poisson(sensor.stats.dark_rate * (window + LEAD))
        primaries = [(int(cell), float(start)) for cell, start in
                     zip(rng.integers(photons.CELLS, size=light + dark), rng.uniform(-LEAD, window, light + dark))]
        parts = sorted(sensor.burst(primaries))
        for cluster in clusters_of(parts):
            origin = cluster[0][0] - 20e-9
            wave = np.zeros(int((cluster[-1][0] - origin) / step) + pulse.size + 1)
            for start, size in cluster:
                first = int(round((start - origin) / step))
                wave[first:first + pulse.size] += size * pulse
            if wave.size > noise.size:
                raise ValueError(f"a cluster of {wave.size * step * 1e6:.0f} us outgrows the noise record")
            offset = int(rng.integers(noise.size - wave.size + 1))
            wave += noise[offset:offset + wave.size]
            counted = origin + step * measure.comparator_sets(wave, depth, channel.hysteresis)
            counted = counted[(counted >= 0.0) & (counted < window)]
            whole += counted.size
            inside += [np.count_nonzero((counted >= low) & (counted < high)) for low, high in spans]
    return whole / windows, inside / windows


def clusters_of(parts):
    """parts, sorted by time, in groups whose pulses overlap (gaps under SUPPORT)."""
    clusters, current = [], []
    for part in parts:
        if current and part[0] - current[-1][0] > SUPPORT:
            clusters.append(current)
            current = []
        current.append(part)
    return clusters + [current] if current else clusters
