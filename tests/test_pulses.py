import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pulses  # noqa: E402

EVENTS = ROOT / "tests/cases/three_events.csv"
VDD = 1.8


def trace(path, pulses_ns, end_ns=2000.0, invert=False):
    """A hit waveform with 2 ns edges, high over each (start, width) pair."""
    time = np.arange(0.0, end_ns, 0.5)
    level = np.zeros_like(time)
    for start, width in pulses_ns:
        level = np.maximum(level, np.clip(np.minimum(time - start, start + width - time) / 2.0, 0.0, 1.0))
    level = VDD * (1.0 - level if invert else level)
    np.savetxt(path, np.column_stack([time * 1e-9, level]))
    return path


def run(path):
    edges = pulses.rising_edges(*pulses.read_trace(path), VDD / 2) * 1e9
    return pulses.match(edges, pulses.read_events(EVENTS), 900.0)


def test_one_pulse_per_event(tmp_path):
    found = run(trace(tmp_path / "hit.txt", [(1012, 40), (1165, 60), (1615, 30)]))
    assert found == {"pulses": 3, "edges": 3, "missed": 0, "doubled": 0, "stray": 0, "unmatched": 0}


def test_edge_times_are_interpolated(tmp_path):
    time, level = pulses.read_trace(trace(tmp_path / "hit.txt", [(1012, 40)]))
    assert pulses.rising_edges(time, level, VDD / 2) * 1e9 == pytest.approx([1013.0], abs=0.01)


def test_chatter_on_one_event_hides_no_missed_one(tmp_path):
    # the 3-pe pulse fires twice and the next event is missed: the total is still 3
    found = run(trace(tmp_path / "hit.txt", [(1012, 40), (1160, 20), (1200, 20)]))
    assert found["edges"] == 3
    assert found["pulses"] == 1 and found["doubled"] == 1 and found["missed"] == 1
    assert found["unmatched"] == 2


def test_stray_edge_replaces_a_missed_event(tmp_path):
    found = run(trace(tmp_path / "hit.txt", [(1012, 40), (1165, 60), (1400, 30)]))
    assert found["edges"] == 3 and found["stray"] == 1 and found["missed"] == 1
    assert found["pulses"] == 1 and found["unmatched"] == 2


def test_late_answer_is_stray(tmp_path):
    found = run(trace(tmp_path / "hit.txt", [(1012, 40), (1165, 60), (1720, 30)]))
    assert found["pulses"] == 1


def test_inverted_hit_counts_wrong_edges(tmp_path):
    # an inverted output rises where each pulse ends: late edges are strays, not answers
    found = run(trace(tmp_path / "hit.txt", [(1012, 120), (1165, 150), (1615, 150)], invert=True))
    assert found["pulses"] < 3


def test_edges_before_window_are_ignored(tmp_path):
    found = run(trace(tmp_path / "hit.txt", [(300, 100), (1012, 40), (1165, 60), (1615, 30)]))
    assert found["pulses"] == 3


@pytest.mark.parametrize("text", ["", "0 0\n", "0 0 1\n1e-9 1 1\n", "time hit\n0 0\n1e-9 1\n", "0 nan\n1e-9 1\n", "1e-9 0\n0 1\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "hit.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pulses.read_trace(path)


def test_command_fails_on_missing_trace(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/pulses.py", EVENTS, "--trace", tmp_path / "none.txt",
                           "--open-ns", "900", "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode != 0 and "pulses = " not in done.stdout


def test_command_fails_on_short_trace(tmp_path):
    path = trace(tmp_path / "hit.txt", [(1012, 40)], end_ns=1200.0)
    done = subprocess.run([sys.executable, ROOT / "benches/pulses.py", EVENTS, "--trace", path, "--open-ns", "900", "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_command_prints_figures(tmp_path):
    path = trace(tmp_path / "hit.txt", [(1012, 40), (1165, 60), (1615, 30)])
    done = subprocess.run([sys.executable, ROOT / "benches/pulses.py", EVENTS, "--trace", path, "--open-ns", "900", "--vdd", "1.8"],
                          capture_output=True, text=True, check=True)
    assert "pulses = 3" in done.stdout.split("\n")


def test_events_closer_than_span_fail(tmp_path):
    path = tmp_path / "events.csv"
    path.write_text("time_ns,photoelectrons\n1000,1\n1050,1\n")
    with pytest.raises(ValueError):
        pulses.read_events(path)


def test_generated_schedules_are_current():
    subprocess.run([sys.executable, ROOT / "benches/events.py", "--check"], check=True)
