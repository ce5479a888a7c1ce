#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/ from the run folders of signoff (make plots)."""

import argparse
import csv
import importlib.util
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model.measure import WaveformError, line_fit, read_wrdata  # noqa: E402
from tables import run_netlist  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 90
PHOTON_TIME = 300e-9
CLOCK_PERIOD = 100e-9


class RunError(RuntimeError):
    """A run folder or a file in it that is missing or unreadable."""


# RUNS
class Runs:
    """The bench folders under one or more roots, each laid out as BENCH/CORNER/."""

    def __init__(self, roots):
        self.roots = [pathlib.Path(root) for root in roots]
        missing = [str(root) for root in self.roots if not root.is_dir()]
        if missing:
            raise RunError(f"no run root {', '.join(missing)}")

    def folder(self, bench, corner):
        for root in self.roots:
            if (root / bench).is_dir():
                folder = root / bench / corner
                if not folder.is_dir():
                    raise RunError(f"{folder}: no {bench} run at {corner} (signoff sim signoff/medlar.toml {bench} --corner {corner})")
                return folder
        raise RunError(f"no {bench} bench under {', '.join(map(str, self.roots))}")

    def file(self, bench, corner, name):
        path = self.folder(bench, corner) / name
        if not path.is_file():
            raise RunError(f"{path}: no such run file")
        return path

    def netlist(self, bench, corner):
        """Which drawn blocks the run simulated extracted, from the cells that signoff handed it."""
        return run_netlist(self.file(bench, corner, "cells.spice").parent)

    def describe(self, bench, corners):
        """Words for a title: the bench, the command, the netlist and the corners."""
        folder = self.folder(bench, corners[0])
        command = "signoff sim" if ".sim." in str(folder.resolve()) else "signoff run"
        netlists = sorted({self.netlist(bench, corner) for corner in corners})
        where = "five corners" if corners == CORNERS else ", ".join(corners)
        return f"{bench} bench, {command}, {' / '.join(netlists)}, {where}"


def wrdata(path, names):
    try:
        return read_wrdata(path, names)
    except WaveformError as error:
        raise RunError(str(error)) from None


def table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunError(f"{path}: no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# FIGURES
def pulse(runs):
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        transistors = wrdata(runs.file("model", corner, "pulse.txt"), ["v(shaped)", "v(thr)", "v(hit)"])
        model = table(runs.file("model", corner, "model_pulse.csv"))
        parameters = json.loads(runs.file("model", corner, "model.json").read_text())
        time = transistors["time"]
        before = (time > 200e-9) & (time < 295e-9)
        baseline = np.mean(transistors["v(shaped)"][before])
        axes.plot((time - PHOTON_TIME) * 1e9, (transistors["v(shaped)"] - baseline) * 1e3,
                  color=COLOURS[corner], linewidth=0.9, label=corner)
        axes.plot((model["time_s"] - PHOTON_TIME) * 1e9, (model["shaped_v"] - parameters["baseline_v"]) * 1e3,
                  color=COLOURS[corner], linewidth=0.9, linestyle="--")
    axes.set_xlim(-20, 300)
    axes.set_xlabel("time from the avalanche (ns)")
    axes.set_ylabel("shaped minus baseline (mV)")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"1 pe pulse, transistors (solid) and model (dashed)\n{runs.describe('model', CORNERS)}", fontsize=9)
    save(figure, "pulse_1pe.png")


def linearity(runs):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2), gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        peaks = wrdata(runs.file("linearity", corner, "linearity_peaks.txt"), ["peak_v"])
        charge, peak = peaks["photoelectrons"], peaks["peak_v"] * 1e3
        slope, offset, deviation = line_fit(charge, peak)
        top.plot(charge, peak, "o", markersize=3, color=COLOURS[corner], label=corner)
        top.plot(charge, offset + slope * charge, linewidth=0.7, color=COLOURS[corner])
        bottom.plot(charge, deviation, "o-", markersize=3, linewidth=0.7, color=COLOURS[corner])
    top.set_ylabel("peak (mV)")
    top.legend(loc="upper left", fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("from fit (% FS)")
    bottom.set_xlabel("photoelectrons")
    top.set_title(f"output peaks and straight-line fit, transistors\n{runs.describe('linearity', CORNERS)}", fontsize=9)
    save(figure, "linearity.png")


def noise(runs):
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        shaped = wrdata(runs.file("model", corner, "noise_shaped.txt"), ["onoise_spectrum"])
        comparator = wrdata(runs.file("model", corner, "noise_comparator.txt"), ["onoise_spectrum"])
        axes.loglog(shaped["frequency"], shaped["onoise_spectrum"] * 1e9, color=COLOURS[corner], linewidth=0.9, label=corner)
        axes.loglog(comparator["frequency"], comparator["onoise_spectrum"] * 1e9, color=COLOURS[corner], linewidth=0.9, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/sqrt(Hz)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"noise at shaped (solid) and shaped minus thr (dashed), transistor .noise\n{runs.describe('model', CORNERS)}", fontsize=9)
    save(figure, "noise.png")


def spectrum(runs):
    figure, panels = plt.subplots(len(CORNERS), 1, sharex=True, figsize=(6.5, 6.0))
    edges = np.arange(-0.5, 22.0, 0.05)
    for axes, corner in zip(panels, CORNERS):
        amplitudes = table(runs.file("model", corner, "amplitudes.csv"))["amplitude_v"]
        parameters = json.loads(runs.file("model", corner, "model.json").read_text())
        axes.hist(amplitudes / parameters["a1_v"], bins=edges, histtype="step", color=COLOURS[corner], linewidth=0.8)
        axes.text(0.99, 0.8, f"{corner}, {parameters['figures']['peaks']} peaks", transform=axes.transAxes,
                  ha="right", fontsize=8)
        axes.set_ylabel("events", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[-1].set_xlabel("amplitude over A1")
    panels[-1].set_xlim(-0.5, 20)
    events = amplitudes.size
    panels[0].set_title(f"photoelectron spectrum of the model, {events} gates, bins of 0.05 A1\n"
                        f"{runs.describe('model', CORNERS)}", fontsize=9)
    save(figure, "spectrum.png")


def count_rate(runs):
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        rate = table(runs.file("model", corner, "rate.csv"))
        parameters = json.loads(runs.file("model", corner, "model.json").read_text())
        # Codes over the baseline leave hit high, so only thresholds under it are drawn.
        counted = (rate["counts_per_s"] > 0) & (rate["depth_pe"] >= 0)
        axes.semilogy(rate["depth_pe"][counted], rate["counts_per_s"][counted], ".-", markersize=3, linewidth=0.7,
                      color=COLOURS[corner], label=corner)
        code = parameters["code"]
        axes.semilogy(rate["depth_pe"][code], max(rate["counts_per_s"][code], 1.0), "x", color=COLOURS[corner])
    axes.set_xlabel("threshold under the baseline (photoelectrons)")
    axes.set_ylabel("dark counts (1/s)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"dark count rate against threshold, model, x at the calibrated code\n{runs.describe('model', CORNERS)}", fontsize=9)
    save(figure, "count_rate.png")


def calibration(runs):
    names = ["v(rst_n)", "v(cal_done)", "v(xchannel.shaped)", "v(xchannel.thr)"] + [f"v(xchannel.d{bit})" for bit in range(6)]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.4))
    for corner in CORNERS:
        trace = wrdata(runs.file("startup", corner, "calibration.txt"), names)
        time = trace["time"]
        half = trace["v(rst_n)"][-1] / 2

        # The code bits switch a few ns apart, so the code is read in the middle of each clock cycle.
        middle = np.arange(0.5, time[-1] / CLOCK_PERIOD) * CLOCK_PERIOD
        code = sum((np.interp(middle, time, trace[f"v(xchannel.d{bit})"]) > half).astype(int) << bit for bit in range(6))
        bottom.step(middle * 1e6, code, where="mid", color=COLOURS[corner], linewidth=0.8, label=corner)
        if corner == "tt":
            top.plot(time * 1e6, trace["v(xchannel.shaped)"], color="tab:blue", linewidth=0.8, label="shaped")
            top.plot(time * 1e6, trace["v(xchannel.thr)"], color="tab:orange", linewidth=0.8, label="thr")
            baseline = trace["v(xchannel.shaped)"][-1]
            top.set_ylim(baseline - 0.06, baseline + 0.04)
            done = np.nonzero(trace["v(cal_done)"] > half)[0]
            if not done.size:
                raise RunError("the startup run at tt never raises cal_done")
            for axes in (top, bottom):
                axes.axvline(time[done[0]] * 1e6, color="grey", linewidth=0.6, linestyle=":")
    top.set_ylabel("V (tt)")
    top.legend(loc="lower right", fontsize=8)
    bottom.set_ylim(0, 70)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us), cal_done at tt dotted")
    bottom.legend(loc="upper left", fontsize=7, ncol=5)
    top.set_title(f"calibration at power-up, transistors with the logic\n{runs.describe('startup', CORNERS)}", fontsize=9)
    save(figure, "calibration.png")


def threshold_table(path):
    """The threshold bench's table of trips: supply, temperature, A1 and trip depth at each point."""
    rows = []
    lines = path.read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split() == ["vdd", "temp", "a1_mv", "depth_mv", "error_pct"])
    except StopIteration:
        raise RunError(f"{path}: no table of trips") from None
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != 5 or "=" in line:
            break
        rows.append([float(field) for field in fields])
    if not rows:
        raise RunError(f"{path}: an empty table of trips")
    return np.array(rows)


def threshold(runs):
    figure, (left, right) = plt.subplots(1, 2, sharey=True, figsize=(6.5, 3.2))
    for corner in CORNERS:
        rows = threshold_table(runs.file("threshold", corner, "command.log"))
        error = 100 * (rows[:, 3] - rows[:, 2] / 2) / rows[:, 2]
        home_temp = float(np.median(rows[:, 1]))
        # The calibration supply is the one whose temperature runs were made.
        temps = rows[:, 1] != home_temp
        home_vdd = rows[temps, 0][0] if temps.any() else rows[0, 0]
        supply = rows[:, 1] == home_temp
        left.plot(rows[supply, 0], error[supply], marker="o", markersize=3, color=COLOURS[corner], linewidth=0.8, label=corner)
        at_home = supply & (rows[:, 0] == home_vdd)
        points = temps | at_home
        order = np.argsort(rows[points, 1])
        right.plot(rows[points, 1][order] - home_temp, error[points][order], marker="o", markersize=3,
                   color=COLOURS[corner], linewidth=0.8)
    for axes in (left, right):
        for limit in (-10, 10):
            axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    left.set_xlabel("vdd (V), at the corner's temperature")
    right.set_xlabel("temperature from calibration (C)")
    left.set_ylabel("trip depth - A1/2 (% of A1)")
    left.legend(loc="lower left", fontsize=7, ncol=2)
    figure.suptitle(f"threshold after calibration, code held, the comparator's trip\n{runs.describe('threshold', CORNERS)}",
                    fontsize=9)
    save(figure, "threshold.png")


def count(runs):
    # wrdata writes a time column before each vector: t shaped t thr t anode
    levels = np.loadtxt(runs.file("count", "tt", "levels.txt"))
    hit = np.loadtxt(runs.file("count", "tt", "hit.txt"))
    window = levels[:, 0] > 12.5e-6
    time = levels[window, 0] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, levels[window, 1], label="shaped", linewidth=0.8)
    top.plot(time, levels[window, 3], label="thr", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.set_title(f"count bench, tt, {runs.netlist('count', 'tt')}: 16 events of 1 to 3 photoelectrons")
    hit_window = hit[:, 0] > 12.5e-6
    bottom.plot(hit[hit_window, 0] * 1e6, hit[hit_window, 1], linewidth=0.8, color="black")
    bottom.set_ylabel("hit (V)")
    bottom.set_xlabel("time (us)")
    save(figure, "count_tt.png")


def modes(runs):
    traces = table(runs.file("modes", "tt", "modes_plot.csv"))
    schedule = bench_schedule()
    time = traces["time_us"]
    spans = [(schedule.PD_RISE_NS * 1e-3, schedule.PD_FALL_NS * 1e-3, "power-down", "0.85")]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.2), gridspec_kw={"height_ratios": [1.2, 2, 1.2, 0.8]})
    anode, levels, code, hit = axes
    anode.plot(time, traces["anode"], color="black", linewidth=0.7)
    anode.set_ylabel("anode (V)")
    levels.plot(time, traces["shaped"], label="shaped", linewidth=0.7)
    levels.plot(time, traces["thr"], label="thr", linewidth=0.7)
    levels.set_ylabel("V")
    levels.legend(loc="lower left", fontsize=7)
    code.plot(time, traces["code"], color="black", linewidth=0.8, label="code")
    code.set_ylabel("code")
    done = code.twinx()
    done.plot(time, traces["cal_done"], color="tab:green", linewidth=0.7)
    done.set_ylabel("cal_done (V)", color="tab:green")
    hit.plot(time, traces["hit"], color="black", linewidth=0.7)
    hit.set_ylabel("hit (V)")
    hit.set_xlabel("time (us)")
    for axis in axes:
        for start, stop, _, shade in spans:
            axis.axvspan(start, stop, color=shade, linewidth=0)
        axis.axvline(schedule.REQUEST_NS * 1e-3, color="tab:red", linewidth=0.6, linestyle="--")
    anode.set_title(f"{runs.describe('modes', ['tt'])}: power-up calibration, power-down (grey),\n"
                    "wake, 16 events, and a recalibration among dark pulses from cal_req (red)", fontsize=9)
    save(figure, "modes.png")


def bench_schedule():
    """The modes bench's times, from the generator of its schedule."""
    spec = importlib.util.spec_from_file_location("events", HERE.parent / "benches" / "events.py")
    events = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(events)
    return events


FIGURES = {"pulse_1pe": pulse, "linearity": linearity, "noise": noise, "spectrum": spectrum,
           "count_rate": count_rate, "calibration": calibration, "threshold": threshold, "count_tt": count,
           "modes": modes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", default=["build/signoff/medlar/spec"],
                        help="run roots holding BENCH/CORNER folders; the first that holds a bench is used "
                             "(default: the CI run, build/signoff/medlar/spec)")
    parser.add_argument("--run", required=True, help="words naming the run, for the datasheet's captions")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=list(FIGURES), metavar="FIGURE",
                        help=f"draw these only: {', '.join(FIGURES)}")
    arguments = parser.parse_args()
    try:
        runs = Runs(arguments.roots)
        for name in arguments.only:
            FIGURES[name](runs)
    except (RunError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots.py: {error}")
    (HERE / "plots_run.rst").write_text(f".. Generated by doc/plots.py with the plots.\n\n.. |plots run| replace:: {arguments.run}\n")
    print("wrote doc/plots_run.rst")


if __name__ == "__main__":
    main()
