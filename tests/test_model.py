import pathlib
import sys

import numpy as np
import pytest
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.channel import Channel  # noqa: E402
from model.measure import (WaveformError, comparator_sets, count_crossings, line_deviation_pct, pulse_peak,  # noqa: E402
                           read_wrdata, relative_error_pct, spectrum_peaks, worst)
from model.sensor import Array, Microcell  # noqa: E402

CASES = ROOT / "tests/cases"
TRAN = ["v(shaped)", "v(thr)", "v(hit)"]


# PULSE PEAK
def record(sign=-1.0):
    """700 ns at 50 ps: 0.9 V baseline after a start-up step, a 20 mV pulse at 350 ns, a glitch at 650 ns."""
    time = np.arange(14001) * 50e-12
    value = np.full(time.size, 0.9)
    value[time < 150e-9] = 0.95
    value += sign * 0.02 * np.exp(-0.5 * ((time - 350e-9) / 10e-9) ** 2)
    value[np.abs(time - 650e-9) < 1e-9] -= 0.1
    return time, value


def test_pulse_peak_of_falling_pulse():
    baseline, depth = pulse_peak(*record(), (200e-9, 295e-9), (300e-9, 600e-9))
    assert baseline == pytest.approx(0.9, abs=1e-9)
    assert depth == pytest.approx(0.02, abs=1e-9)


def test_pulse_peak_of_rising_pulse_is_not_a_depth():
    _, depth = pulse_peak(*record(sign=1.0), (200e-9, 295e-9), (300e-9, 600e-9))
    assert abs(depth) < 1e-6


@pytest.mark.parametrize("start, stop", [(0.0, 250e-9), (310e-9, 700e-9), (296e-9, 299e-9)])
def test_pulse_peak_needs_both_windows(start, stop):
    time, value = record()
    keep = (time >= start) & (time <= stop)
    with pytest.raises(WaveformError, match="windows"):
        pulse_peak(time[keep], value[keep], (200e-9, 295e-9), (300e-9, 600e-9))


# SPECTRUM PEAKS
def peak(centre, width, events):
    """Amplitudes of a Gaussian peak placed at its quantiles, so that the histogram is fixed."""
    return centre + width * stats.norm.ppf((np.arange(events) + 0.5) / events)


def test_separate_peaks_found_in_place():
    amplitudes = np.concatenate([peak(0.0, 0.08, 300), peak(1.0, 0.10, 400), peak(2.0, 0.12, 600),
                                 peak(3.0, 0.14, 500), peak(4.0, 0.16, 300)])
    centres, (edges, counts) = spectrum_peaks(amplitudes, 0.05)
    assert centres == pytest.approx([0.0, 1.0, 2.0, 3.0, 4.0], abs=0.05)
    assert (centres - edges[0]) / 0.05 % 1.0 == pytest.approx(np.full(5, 0.5))
    assert counts.sum() == amplitudes.size
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 0.05))


def test_merged_peaks_count_once():
    # 0.1 apart at 0.1 rms: the sum has a single maximum
    centres, _ = spectrum_peaks(np.concatenate([peak(1.0, 0.1, 400), peak(1.1, 0.1, 400)]), 0.05)
    assert len(centres) == 1
    assert 1.0 - 0.05 <= centres[0] <= 1.1 + 0.05


def test_shallow_valley_merges_and_deep_one_splits():
    # 0.25 apart the dip stays above half the peaks, 0.4 apart it falls well under
    close, _ = spectrum_peaks(np.concatenate([peak(1.0, 0.1, 400), peak(1.25, 0.1, 400)]), 0.05)
    apart, _ = spectrum_peaks(np.concatenate([peak(1.0, 0.1, 400), peak(1.4, 0.1, 400)]), 0.05)
    assert len(close) == 1
    assert apart == pytest.approx([1.0, 1.4], abs=0.05)


def test_small_peak_needs_min_count():
    # 60 events at 0.2 rms put about 6 in the top bin
    amplitudes = np.concatenate([peak(1.0, 0.1, 400), peak(2.0, 0.2, 60)])
    assert len(spectrum_peaks(amplitudes, 0.05)[0]) == 1
    assert len(spectrum_peaks(amplitudes, 0.05, min_count=3)[0]) == 2


# COUNT CROSSINGS
def waveform(knots):
    """Piecewise-linear wave on unit samples through (sample, level) knots."""
    index, level = zip(*knots)
    return np.interp(np.arange(index[-1] + 1), index, level)


def staircase(heights):
    knots = [(0, 0.0)]
    for number, height in enumerate(heights):
        start = 20 + 60 * number
        knots += [(start, 0.0), (start + 10, -height), (start + 40, 0.0)]
    return waveform(knots + [(knots[-1][0] + 20, 0.0)])


def test_staircase_counts():
    # five pulses of 1, three of 2, two of 3
    wave = staircase([1, 2, 3, 1, 1, 2, 1, 3, 2, 1])
    counts = count_crossings(wave, [0.5, 1.5, 2.5, 3.5], 0.2)
    assert counts.tolist() == [10, 5, 2, 0]


def test_rising_pulses_never_count():
    counts = count_crossings(-staircase([1, 2, 3]), [0.5, 1.5, 2.5], 0.2)
    assert counts.tolist() == [0, 0, 0]


@pytest.mark.parametrize("hysteresis, expected", [(0.3, 1), (0.05, 2), (0.0, 2)])
def test_hysteresis_holds_a_noisy_edge(hysteresis, expected):
    # the edge dips under -1.0 V, comes back to -0.9 V and falls on to -1.6 V
    wave = waveform([(0, 0.0), (10, 0.0), (22, -1.2), (25, -0.9), (32, -1.6), (70, 0.0), (80, 0.0)])
    assert count_crossings(wave, [1.0], hysteresis).tolist() == [expected]


def test_sets_fall_where_each_pulse_crosses():
    # pulses of 1, 2 and 1 start at samples 20, 80 and 140 and reach their depth 10 samples later
    wave = staircase([1, 2, 1])
    sets = comparator_sets(wave, 0.5, 0.2)
    assert sets.size == 3
    assert np.all((sets > [20, 80, 140]) & (sets < [30, 90, 150]))


def test_a_record_that_starts_low_sets_at_once():
    assert comparator_sets([-1.0, -1.0, 0.0, -1.0], 0.5, 0.2).tolist() == [0, 3]


# WORST AND RELATIVE ERROR
@pytest.mark.parametrize("values", [{"tt": 1.5, "ss_hot": 3.0}, {"ss_hot": 3.0, "tt": 1.5}])
def test_worst_picks_by_sense(values):
    assert worst(values, "max") == ("ss_hot", 3.0)
    assert worst(values, "min") == ("tt", 1.5)


def test_worst_rejects_unknown_sense_and_no_values():
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "largest")
    with pytest.raises(ValueError):
        worst({}, "max")


def test_relative_error_is_a_magnitude_of_the_reference():
    assert relative_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert relative_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert relative_error_pct(100.0, 110.0) == pytest.approx(100.0 / 11.0)
    assert relative_error_pct(-0.021, -0.020) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        relative_error_pct(1.0, 0.0)


# LINEARITY
def test_line_deviation_of_one_raised_peak():
    """Peaks 2n for n = 1 to 15 with the 8th raised by 1.5: the point sits at the mean of n, so the
    slope holds, the line rises by 1.5/15 and the raised peak stays 1.4 above it; 1.4 of 30 is
    4.667% of full scale."""
    charge = np.arange(1, 16)
    peak = 2.0 * charge
    peak[7] += 1.5
    assert line_deviation_pct(charge, peak) == pytest.approx(1.4 / 30 * 100)
    assert line_deviation_pct(charge, 2.0 * charge + 0.3) == pytest.approx(0.0, abs=1e-9)


def test_line_deviation_needs_three_pairs():
    with pytest.raises(ValueError):
        line_deviation_pct([1, 2], [1, 2])
    with pytest.raises(ValueError):
        line_deviation_pct([1, 2, 3], [1, 2])


# WRDATA FILES
def test_wrdata_reads_columns_by_name():
    columns = read_wrdata(CASES / "wrdata_good.txt", TRAN)
    assert list(columns) == ["time"] + TRAN
    assert columns["time"] == pytest.approx(np.arange(6) * 0.5e-9, rel=1e-9, abs=0)
    assert columns["v(shaped)"] == pytest.approx([0.9, 0.899, 0.87, 0.81, 0.84, 0.893])
    assert columns["v(thr)"] == pytest.approx(np.full(6, 0.82))
    assert columns["v(hit)"] == pytest.approx([0.0, 0.0, 1e-3, 1.79, 1.8, 2e-3])


def test_wrdata_reads_one_vector_on_frequency():
    columns = read_wrdata(CASES / "wrdata_noise.txt", ["onoise_spectrum"])
    assert columns["frequency"][0] == 1e4
    assert columns["onoise_spectrum"] == pytest.approx(np.full(4, 23.1e-9))


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no such waveform file"),
    ("wrdata_empty.txt", "empty waveform file"),
    ("wrdata_one_row.txt", "1 data rows, too few"),
    ("wrdata_truncated.txt", r":7: 3 fields, 4 expected \(truncated\?\)"),
    ("wrdata_not_a_number.txt", r":4: not a number"),
    ("wrdata_not_finite.txt", "not finite"),
    ("wrdata_swapped_header.txt", "does not name v\\(shaped\\) v\\(thr\\) v\\(hit\\)"),
    ("wrdata_no_header.txt", "does not name"),
    ("wrdata_falling_scale.txt", "the scale time does not rise"),
])
def test_wrdata_refuses_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, TRAN)


def test_wrdata_refuses_row_cut_inside_a_number():
    with pytest.raises(WaveformError, match="no line end"):
        read_wrdata(CASES / "wrdata_cut_number.txt", TRAN)


# SENSOR EQUATIONS
def test_cell_charge_and_recovery():
    cell = Microcell()
    assert cell.charge == pytest.approx((6.0 - 49e-6 * 1e3) * (232e-15 + 2.5e-15), rel=1e-9, abs=0)
    assert cell.charge == pytest.approx(1.396e-12, rel=1e-3, abs=0)
    assert cell.recovery == pytest.approx(264e3 * (232e-15 + 2.5e-15), rel=1e-9, abs=0)
    assert cell.recovery == pytest.approx(61.9e-9, rel=1e-3, abs=0)
    assert cell.recharge([0.0, cell.recovery]) == pytest.approx([0.0, 1.0 - np.exp(-1.0)])


def test_anode_current_at_zero_hertz_is_the_charge():
    sensor = Array()
    current = sensor.anode_current(np.array([0.0, 1e6, 1e9]))
    assert current[0].real == pytest.approx(sensor.charge, rel=1e-9, abs=0)
    assert current[0].real == pytest.approx(1.3955e-12, rel=1e-4, abs=0)
    assert abs(current[0].imag) < 1e-9 * sensor.charge
    assert abs(current[2]) < 0.1 * sensor.charge


def test_floating_cathode_sends_nothing_to_the_anode():
    # With no path from the cathode, the avalanche only moves charge between the fired and idle
    # cells, so the fired and idle branches must cancel at the anode.
    sensor = Array(r_cathode=1e15, c_cathode_substrate=0.0)
    current = sensor.anode_current(np.array([1e5, 1e6, 1e7, 1e8]))
    assert np.all(np.abs(current) < 1e-6 * sensor.charge)


# CHANNEL EQUATIONS
GRID_STEP = 0.5e6
POINTS = 2048
FLAT_OHMS = 10e3
DENSITY = 10e-9      # V/sqrt(Hz)


def flat_channel(**changes):
    """A channel of flat transimpedance and flat noise on the bench's .ac and .noise grids."""
    frequency = GRID_STEP * np.arange(1, POINTS + 1)
    noise_frequency = np.logspace(4.0, np.log10(500e6), 50 * 5 + 1)
    settings = dict(frequency=frequency, transimpedance=np.full(POINTS, FLAT_OHMS, dtype=complex),
                    dc_transimpedance=FLAT_OHMS, noise_frequency=noise_frequency,
                    noise_shaped=np.full(noise_frequency.size, DENSITY),
                    noise_comparator=np.full(noise_frequency.size, DENSITY),
                    baseline=0.8, thresholds=0.5 + 0.01 * np.arange(64), fall=0.005, rise=0.012, delay=1e-9)
    settings.update(changes)
    return Channel(**settings)


def test_response_of_flat_transimpedance_is_the_current_times_r():
    channel = flat_channel()
    charge, tau = 1e-12, 20e-9
    grid = np.concatenate(([0.0], channel.frequency))
    time, wave = channel.response(charge / (1.0 + 2j * np.pi * grid * tau))
    assert channel.step == pytest.approx(1.0 / (2 * POINTS * GRID_STEP), rel=1e-9, abs=0)

    # Fit away from t = 0, where the band limit leaves half the step and its ringing.
    tail = (time > 2 * tau) & (time < 6 * tau)
    slope, intercept = np.polyfit(time[tail], np.log(wave[tail]), 1)
    assert -1.0 / slope == pytest.approx(tau, rel=0.01, abs=0)
    assert np.exp(intercept) == pytest.approx(FLAT_OHMS * charge / tau, rel=0.01)
    assert np.argmax(wave) <= 2
    assert wave.max() == pytest.approx(FLAT_OHMS * charge / tau, rel=0.1)


def test_pulse_area_is_charge_times_transimpedance():
    channel = flat_channel()
    _, wave = channel.pulse()
    charge = Array().charge
    assert wave.sum() * channel.step == pytest.approx(FLAT_OHMS * charge, rel=1e-6, abs=0)
    assert channel.baseline_shift(2e6) == pytest.approx(2e6 * FLAT_OHMS * charge, rel=1e-9)


def test_noise_of_flat_density():
    channel = flat_channel()
    expected = DENSITY * np.sqrt(500e6 - 10e3)
    assert channel.sigma_shaped == pytest.approx(expected, rel=1e-6)
    record = channel.noise_record(np.random.default_rng(20261223), 1 << 18)
    assert np.std(record) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(record)) < 0.01 * expected


def test_rice_rate_of_flat_density():
    channel = flat_channel()
    low, high = 10e3, 500e6
    nu0 = np.sqrt((high ** 3 - low ** 3) / (3 * (high - low)))
    assert channel.crossing_rate(0.0) == pytest.approx(nu0, rel=1e-3)
    sigma = channel.sigma_comparator
    assert channel.crossing_rate(2 * sigma) / channel.crossing_rate(0.0) == pytest.approx(np.exp(-2.0))


# CALIBRATED CODE
def test_code_is_nine_under_the_trip_code():
    # thr passes baseline less fall (0.795 V) between codes 29 and 30; the logic's margin is 9
    channel = flat_channel()
    assert channel.trip_code == 30
    assert channel.code == 21
    assert channel.depth(22) == pytest.approx(0.8 - 0.72 - 0.005)
    assert channel.hysteresis == pytest.approx(0.007)


def test_code_clamps_at_zero():
    channel = flat_channel(baseline=0.54)
    assert channel.trip_code == 4
    assert channel.code == 0


# REVIEW CASES OF THE MODEL
def test_photoelectron_peaks_count_from_one_in_a_row():
    from model.measure import photoelectron_peaks
    assert photoelectron_peaks([0.0, 1.02, 1.98, 3.1, 4.0]) == 4
    assert photoelectron_peaks([0.0, 2.05, 3.0, 4.0]) == 0      # no 1-pe peak
    assert photoelectron_peaks([1.0, 2.0, 4.0, 5.0]) == 2       # a merged third peak ends the row
    assert photoelectron_peaks([]) == 0


def test_calibration_code_faults_as_the_logic_does():
    from model.bench import BenchError, calibration_code
    thresholds = 0.5 + 0.01 * np.arange(64)
    assert calibration_code(thresholds, 0.8, 0.005) == 21
    for baseline in (0.49, 0.58, 1.2):  # trip at 0, at 8 and never
        with pytest.raises(BenchError, match="calibration would fault"):
            calibration_code(thresholds, baseline, 0.005)
    with pytest.raises(BenchError):
        calibration_code(thresholds, 1.125, 0.0)  # trip at 63


def test_crosstalk_total_over_the_array_with_its_edges():
    from model.photons import CELLS, Statistics, neighbours
    statistics = Statistics()
    counts = np.array([len(list(neighbours(cell))) for cell in range(CELLS)])
    assert sorted(set(counts)) == [2, 3, 4]
    total = np.mean(1.0 - (1.0 - statistics.neighbour) ** counts)
    assert total == pytest.approx(0.186, abs=1e-6)
    assert statistics.neighbour > 1.0 - (1.0 - 0.186) ** 0.25


def test_a_cell_fires_again_in_time_order_with_its_regained_swing():
    from model.photons import Statistics, avalanche
    quiet = Statistics(crosstalk=1e-9, afterpulse=0.0)
    cell = Microcell()
    events = avalanche(np.random.default_rng(1), quiet, [(100, 2.5e-7), (100, 0.0)], cell.recharge)
    assert [(index, time) for index, time, _ in events] == [(100, 0.0), (100, 2.5e-7)]
    assert events[0][2] == 1.0
    assert events[1][2] == pytest.approx(1.0 - np.exp(-2.5e-7 / cell.recovery))
