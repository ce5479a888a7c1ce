import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import events  # noqa: E402
import modes  # noqa: E402

VDD = 1.8
A1_MV = 27.0
TAU_NS = 500.0
LOG = ("a1_mv = 2.7000000000e+01\nactive_mw = 2.4000000000e+00\nreference_ua = 2.0000000000e+01\n"
       "pd_current_ua = 1.0000000000e+00\n")


def waves(offset_mv=10.0, code_step_ns=None, end_ns=events.WAKE_EVENTS_NS + 200.0, ripple_mv=5.0, tau_ns=TAU_NS):
    """shaped 10 mV above thr, off by offset_mv after pd falls and settling with tau_ns, with a spike at every clock edge."""
    time_ns = np.arange(12000.0, end_ns, 1.0)
    after = np.clip(time_ns - events.PD_FALL_NS, 0.0, None)
    level = 10e-3 + (time_ns > events.PD_FALL_NS) * offset_mv * 1e-3 * np.exp(-after / tau_ns)
    level = level + ripple_mv * 1e-3 * (np.mod(time_ns, 50.0) < 5.0)
    code = np.full_like(time_ns, 29.0)
    if code_step_ns is not None:
        code[time_ns > code_step_ns] = 30.0
    zero = np.zeros_like(time_ns)
    return {"time": time_ns * 1e-9, "anode": zero + 0.3, "shaped": 1.0 + level, "thr": zero + 1.0, "hit": zero,
            "code": code, "cal_done": zero + VDD}


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def hit_trace(path, starts_ns, width_ns=30.0, end_ns=events.REQUEST_NS + 5000.0):
    time = np.arange(0.0, end_ns, 0.5)
    level = np.zeros_like(time)
    for start in starts_ns:
        level = np.maximum(level, np.clip(np.minimum(time - start, start + width_ns - time) / 2.0, 0.0, 1.0))
    np.savetxt(path, np.column_stack([time * 1e-9, VDD * level]))
    return path


def wake_events():
    return np.array([time for time, _ in events.modes_wake_schedule()])


def run_folder(tmp_path, hit_starts_ns=None):
    (tmp_path / "run.log").write_text(LOG)
    write_waves(tmp_path / "waves.txt", waves())
    hit_trace(tmp_path / "hit.txt", wake_events() + 12.0 if hit_starts_ns is None else hit_starts_ns)
    return tmp_path


def command(folder):
    return subprocess.run([sys.executable, ROOT / "benches/modes.py", "--folder", folder, "--vdd", str(VDD)],
                          capture_output=True, text=True)


def test_wake_of_an_exponential_settle():
    # the period mean of a 10 mV offset decaying with 500 ns leaves the 1.35 mV band at
    # 500 ln(10 sinh(0.1)/0.1 / 1.35) = 1002.1 ns
    wake_us, before = modes.wake_time(waves(), A1_MV)
    expected = TAU_NS * np.log(10.0 * np.sinh(50.0 / TAU_NS) / (50.0 / TAU_NS) / (0.05 * A1_MV)) / 1e3
    assert wake_us == pytest.approx(expected, abs=1e-3)
    assert before == pytest.approx(10e-3 + 5e-3 / 10, rel=1e-3)


def test_clock_spikes_above_the_band_do_not_count():
    assert modes.wake_time(waves(offset_mv=0.0), A1_MV)[0] == 0.0


def test_no_wake_without_the_code():
    with pytest.raises(ValueError, match="code moved"):
        modes.wake_time(waves(code_step_ns=events.PD_FALL_NS + 100.0), A1_MV)


def test_unsettled_wake_fails():
    with pytest.raises(ValueError, match="still outside"):
        modes.wake_time(waves(tau_ns=5000.0), A1_MV)


def test_waves_short_of_the_wake_fail():
    with pytest.raises(ValueError, match="do not cover"):
        modes.wake_time(waves(end_ns=events.PD_FALL_NS + 2000.0), A1_MV)


def test_duty_power():
    # 2.4 mW and 20 uA of reference at 1.8 V for 203 us, then 1 uA at 1.8 V for the rest of 10 ms
    expected = ((2400.0 + 36.0) * 203.0 + 1.8 * 9797.0) / 10000.0
    assert modes.duty_power_uw(2.4, 20.0, 1.0, 1.8, 3.0) == pytest.approx(expected)


def test_figures_take_the_last_value():
    assert modes.read_figures("a1_mv = 1\n  a1_mv  =  2.5e+01 \n", ["a1_mv"]) == {"a1_mv": 25.0}


@pytest.mark.parametrize("text", ["", "a1_mv = failed\n", "a1_mv = nan\n", "a1_mvx = 3\n"])
def test_missing_or_failed_figure(text):
    with pytest.raises(ValueError):
        modes.read_figures(text, ["a1_mv"])


def test_count_of_the_wake_events(tmp_path):
    path = hit_trace(tmp_path / "hit.txt", wake_events() + 12.0)
    found = modes.wake_count(*modes.pulses.read_trace(path), VDD, wake_events())
    assert found["pulses"] == 16 and found["unmatched"] == 0


def test_hit_at_the_wake_is_stray_and_dark_hits_are_left_out(tmp_path):
    starts = np.concatenate([[events.PD_FALL_NS + 3000.0], wake_events() + 12.0, [events.REQUEST_NS + 1500.0]])
    found = modes.wake_count(*modes.pulses.read_trace(hit_trace(tmp_path / "hit.txt", starts)), VDD, wake_events())
    assert found["stray"] == 1 and found["pulses"] == 15 and found["unmatched"] == 1


def test_command_prints_figures_and_plot(tmp_path):
    done = command(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert "pulses = 16" in lines and "unmatched = 0" in lines
    figures = modes.read_figures(done.stdout, ["wake_us", "duty_power_uw"])
    assert figures["wake_us"] == pytest.approx(1.002, abs=2e-3)
    assert figures["duty_power_uw"] == pytest.approx(modes.duty_power_uw(2.4, 20.0, 1.0, VDD, figures["wake_us"]), rel=1e-5)
    plot = np.genfromtxt(tmp_path / "modes_plot.csv", delimiter=",", names=True)
    assert plot.dtype.names == ("time_us",) + modes.PLOT_COLUMNS


@pytest.mark.parametrize("missing", ["run.log", "waves.txt", "hit.txt"])
def test_command_fails_on_a_missing_file(tmp_path, missing):
    (run_folder(tmp_path) / missing).unlink()
    done = command(tmp_path)
    assert done.returncode != 0 and "failed" in done.stdout


def test_command_fails_on_truncated_waves(tmp_path):
    path = run_folder(tmp_path) / "waves.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    done = command(tmp_path)
    assert done.returncode != 0 and "wake_us = failed" in done.stdout


def test_command_fails_on_waves_without_header(tmp_path):
    path = run_folder(tmp_path) / "waves.txt"
    path.write_text(path.read_text().split("\n", 1)[1])
    done = command(tmp_path)
    assert done.returncode != 0 and "wake_us = failed" in done.stdout


@pytest.mark.parametrize("name", ["pd_current_ua", "reference_ua"])
def test_command_fails_on_a_failed_deck_figure(tmp_path, name):
    log = re.sub(rf"(?m)^{name} = .*$", f"{name} = failed", LOG)
    (run_folder(tmp_path) / "run.log").write_text(log)
    done = command(tmp_path)
    assert done.returncode != 0 and "duty_power_uw = failed" in done.stdout
