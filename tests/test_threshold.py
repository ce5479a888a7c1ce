import numpy as np
import pytest

from model import measure, threshold
from model.bench import BenchError

VDD = 1.8
BASELINE = 1.1
A1 = 0.0275
DEPTH = 0.015
SLOPE = 9.3e3  # V/s on the ramp


def record(depth=DEPTH, invert=False, pulse_sign=1.0, trips=True):
    """shaped and hit of a trip run: the event at 300 ns, then the ramp from 650 ns."""
    time = np.arange(0.0, 4.0e-6, 0.5e-9)
    shaped = np.full_like(time, BASELINE)
    event = (time >= 300e-9) & (time < 400e-9)
    shaped[event] -= pulse_sign * A1 * np.exp(-(time[event] - 310e-9) ** 2 / (2 * (5e-9) ** 2))
    ramp = time > threshold.RAMP_START
    shaped[ramp] -= SLOPE * (time[ramp] - threshold.RAMP_START)
    hit = np.zeros_like(time)
    if trips:
        crossing = threshold.RAMP_START + depth / SLOPE
        hit[time >= crossing + 1e-9] = VDD
    if invert:
        hit = VDD - hit
    return time, shaped, hit


def test_known_trip():
    a1, depth = threshold.trip_point(*record(), VDD)
    assert a1 == pytest.approx(A1, rel=1e-3)
    # shaped is averaged over the 20 ns before the trip, so it reads the ramp 10 ns early
    assert depth == pytest.approx(DEPTH + SLOPE * (1e-9 - 10e-9), abs=2e-5)
    assert threshold.residual_pct(depth, a1) == pytest.approx(100 * abs(depth - a1 / 2) / a1)


def test_residual_is_symmetric():
    assert threshold.residual_pct(0.6, 1.0) == pytest.approx(10.0)
    assert threshold.residual_pct(0.4, 1.0) == pytest.approx(10.0)


def test_swapped_hit_fails():
    with pytest.raises(BenchError, match="idle baseline"):
        threshold.trip_point(*record(invert=True), VDD)


def test_event_of_wrong_sign_fails():
    with pytest.raises(BenchError, match="does not lower"):
        threshold.trip_point(*record(pulse_sign=-1.0), VDD)


def test_no_trip_fails():
    with pytest.raises(BenchError, match="never rises"):
        threshold.trip_point(*record(trips=False), VDD)


def test_record_ending_before_ramp_fails():
    time, shaped, hit = record()
    keep = time < 600e-9
    with pytest.raises(measure.WaveformError):
        threshold.trip_point(time[keep], shaped[keep], hit[keep], VDD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(shaped)", "v(hit)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(shaped) v(hit)\n0 1.1 0\n1e-9 1.1\n2e-9 1.1 0\n")
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(garbled, ["v(shaped)", "v(hit)"])


def test_code_from_levels():
    assert threshold.code_from_levels([VDD, VDD, 0, VDD, VDD, 0], VDD) == 27
    with pytest.raises(BenchError):
        threshold.code_from_levels([VDD, VDD, 0.9, VDD, VDD, 0], VDD)
    with pytest.raises(BenchError):
        threshold.code_from_levels([VDD] * 5, VDD)


def test_temperature_points_stay_in_range():
    assert threshold.temperature_points(25.0) == [-5.0, 25.0, 55.0]
    assert threshold.temperature_points(-20.0) == [-20.0, 10.0]
    assert threshold.temperature_points(85.0) == [55.0, 85.0]


def test_analysis_temperatures():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = -5.000000 and TNOM = 27.0\n"
    assert threshold.analysis_temperatures(text) == [25.0, -5.0]
