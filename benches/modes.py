#!/usr/bin/env python3
"""Wake time, pulse count after the wake, duty-cycled power and the plot traces of a modes run (post script of the modes bench)."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import events  # noqa: E402
import pulses  # noqa: E402

BAND_OF_A1 = 0.05
LEVEL_NS = (12500.0, 13100.0)  # six whole clock periods before the first A1 event
GRID_NS = 0.5
PLOT_STEP_NS = 5.0
MEASURE_US = 200.0
INTERVAL_US = 10000.0
PLOT_COLUMNS = ("anode", "shaped", "thr", "hit", "code", "cal_done")


def read_figures(text, names):
    """The last value printed as 'name = number' in an ngspice log, for each name."""
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"the run printed no {name}")
        try:
            figures[name] = float(values[-1])
        except ValueError:
            raise ValueError(f"the run printed {name} = {values[-1]}") from None
        if not np.isfinite(figures[name]):
            raise ValueError(f"the run printed {name} = {values[-1]}")
    return figures


def read_waves(path):
    """Columns of a wrdata file with one time scale and a header of vector names."""
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time" or not set(PLOT_COLUMNS) <= set(header):
        raise ValueError(f"{path}: expected a header of time and {', '.join(PLOT_COLUMNS)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {len(header)} finite columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def period_mean(time_ns, level, start_ns, end_ns, period_ns=events.CLOCK_PERIOD_NS):
    """The level on a fine grid from start to end, and its mean over one clock period centred on each point."""
    grid = np.arange(start_ns - period_ns / 2, end_ns + period_ns / 2 + GRID_NS / 2, GRID_NS)
    fine = np.interp(grid, time_ns, level)
    width = int(round(period_ns / GRID_NS))
    sums = np.concatenate([[0.0], np.cumsum((fine[1:] + fine[:-1]) / 2)])
    means = (sums[width:] - sums[:-width]) / width
    centres = grid[:len(means)] + period_ns / 2
    return centres, means


def wake_time(waves, a1_mv, pd_rise_ns=events.PD_RISE_NS, pd_fall_ns=events.PD_FALL_NS,
              end_ns=events.WAKE_EVENTS_NS):
    """us from pd falling until the period mean of shaped minus thr stays in the band; the code must not move."""
    time_ns = waves["time"] * 1e9
    if time_ns[0] > LEVEL_NS[0] or time_ns[-1] < end_ns:
        raise ValueError("the waves do not cover the wake")
    level = waves["shaped"] - waves["thr"]
    inside = (time_ns >= LEVEL_NS[0]) & (time_ns <= LEVEL_NS[1])
    code_before = waves["code"][inside]
    through = (time_ns >= pd_rise_ns) & (time_ns <= end_ns)
    codes = np.unique(np.concatenate([code_before, waves["code"][through]]))
    if codes.size != 1:
        raise ValueError(f"the code moved through power-down and wake ({', '.join(f'{code:g}' for code in codes)})")
    fine = np.arange(LEVEL_NS[0], LEVEL_NS[1] + GRID_NS / 2, GRID_NS)
    before = np.trapezoid(np.interp(fine, time_ns, level), fine) / (LEVEL_NS[1] - LEVEL_NS[0])
    centres, means = period_mean(time_ns, level, pd_fall_ns, end_ns - events.CLOCK_PERIOD_NS / 2)
    outside = np.abs(means - before) > BAND_OF_A1 * a1_mv * 1e-3
    if outside[-1]:
        raise ValueError(f"shaped minus thr still outside the band {(end_ns - pd_fall_ns) / 1e3:g} us after pd falls")
    if not outside.any():
        return 0.0, before
    return (centres[np.flatnonzero(outside)[-1]] - pd_fall_ns) / 1e3, before


def wake_count(time, hit, vdd, events_ns, open_ns=events.PD_RISE_NS,
               close_ns=events.REQUEST_NS - events.DARK_LEAD_NS):
    """The pulse matcher's figures for the wake events, over the edges from pd rising to the dark pulses."""
    if time[-1] * 1e9 < min(close_ns, events_ns[-1] + pulses.MATCH_NS):
        raise ValueError("the hit trace ends before the last wake event's span")
    edges_ns = pulses.rising_edges(time, hit, vdd / 2) * 1e9
    return pulses.match(edges_ns[edges_ns < close_ns], events_ns, open_ns)


def duty_power_uw(active_mw, reference_ua, pd_current_ua, vdd, wake_us, measure_us=MEASURE_US,
                  interval_us=INTERVAL_US):
    """Mean power when the channel wakes, measures and powers down again once every interval.

    The reference pin's current is counted at the supply voltage, since the host's generator runs
    from the supply, and pd_current_ua already holds both pins."""
    awake_us = wake_us + measure_us
    awake_uw = active_mw * 1e3 + reference_ua * vdd
    return (awake_uw * awake_us + pd_current_ua * vdd * (interval_us - awake_us)) / interval_us


def plot_traces(waves, step_ns=PLOT_STEP_NS):
    time_ns = waves["time"] * 1e9
    grid = np.arange(0.0, time_ns[-1], step_ns)
    return grid, np.column_stack([np.interp(grid, time_ns, waves[name]) for name in PLOT_COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ["SIGNOFF_DIR"])
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    errors = []

    # PULSES AFTER THE WAKE
    try:
        time, hit = pulses.read_trace(folder / "hit.txt")
        found = wake_count(time, hit, vdd, pulses.read_events(HERE / "modes_events.csv"))
        for name, value in found.items():
            print(f"{name} = {value}")
    except (ValueError, OSError) as error:
        errors.append(str(error))
        print("pulses = failed")
        print("unmatched = failed")

    # WAKE AND DUTY-CYCLED POWER
    wake_us = waves = None
    try:
        log = (folder / "run.log").read_text(errors="replace")
        figures = read_figures(log, ["a1_mv", "active_mw", "reference_ua", "pd_current_ua"])
        waves = read_waves(folder / "waves.txt")
        wake_us, before = wake_time(waves, figures["a1_mv"])
        print(f"level_before_mv = {before * 1e3:.6g}")
        print(f"wake_us = {wake_us:.6g}")
        duty = duty_power_uw(figures["active_mw"], figures["reference_ua"], figures["pd_current_ua"], vdd, wake_us)
        print(f"duty_power_uw = {duty:.6g}")
    except (ValueError, OSError) as error:
        errors.append(str(error))
        if wake_us is None:
            print("wake_us = failed")
        print("duty_power_uw = failed")

    # PLOT TRACES
    if waves is not None:
        grid, traces = plot_traces(waves)
        np.savetxt(folder / "modes_plot.csv", np.column_stack([grid * 1e-3, traces]), fmt="%.6g", delimiter=",",
                   header="time_us," + ",".join(PLOT_COLUMNS), comments="")

    if errors:
        sys.exit("modes.py: " + "; ".join(errors))


if __name__ == "__main__":
    main()
