"""Long records on the model from the model bench's runs (make records): spectra and count rates,
linearity with the sensor's statistics, the calibration over supplies, and the counts that a wake
and a recalibration cost a duty-cycled measurement."""

import argparse
import json
import pathlib
import sys
import tomllib

import numpy as np

from model import bench, measure, records

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LINEARITY_PHOTONS = np.arange(1, 16)     # the range of the linearity row
DUTY_RATES = (1e5, 3e5, 1e6, 3e6)        # photoelectrons a second while the source is lit
DUTY_WINDOW = 200e-6                     # the measurement of the duty_power row
FAILURES = (bench.BenchError, measure.WaveformError, FileNotFoundError, ValueError, KeyError)


def corner_supplies(limits):
    """The supply of each corner, from the specification's part of the configuration."""
    corners = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def folder_of(runs, corner, supply):
    """The run folder that signoff sim --at vdd=... gives a corner at one supply."""
    return runs / f"{corner}_vdd_{supply}"


def why_failed(folder):
    """The model bench's own words on a run that left no figures, or what is missing."""
    log = folder / "command.log"
    if not log.is_file():
        return f"no run in {folder}"
    said = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("model bench:")]
    return said[-1] if said else f"no model.json and no message in {log}"


# RECORDS AT A CORNER'S OWN SUPPLY
def record(channel, a1_tran, events, seconds, linearity_events, out):
    rng = np.random.default_rng(bench.SEED)
    a1 = channel.a1
    amplitudes = records.spectrum(channel, rng, events, bench.SPECTRUM_PHOTONS)
    centres, (edges, counts) = measure.spectrum_peaks(amplitudes / a1, 0.05)
    rates, depths, primaries = records.count_rate(channel, rng, seconds, np.arange(channel.thresholds.size))
    means, spreads = records.linearity(channel, rng, linearity_events, LINEARITY_PHOTONS)
    out.mkdir(parents=True, exist_ok=True)
    np.savetxt(out / "spectrum.csv", np.column_stack((0.5 * (edges[:-1] + edges[1:]), counts)),
               delimiter=",", header="amplitude_pe,events", comments="")
    np.savetxt(out / "rate.csv", np.column_stack((np.arange(depths.size), depths / a1, rates)),
               delimiter=",", header="code,depth_pe,counts_per_s", comments="")
    np.savetxt(out / "linearity.csv", np.column_stack((LINEARITY_PHOTONS, means / a1, spreads / a1)),
               delimiter=",", header="photons,mean_pe,rms_pe", comments="")
    sensor_rate = primaries / seconds
    return {
        "a1_mv": a1 * 1e3,
        "a1_err_pct": measure.relative_error_pct(a1, a1_tran),
        "peaks": measure.photoelectron_peaks(centres),
        "threshold_pe": channel.depth(channel.code) / a1,
        "count_ratio": rates[channel.code] / sensor_rate,
        "rate_1p5_ratio": float(np.interp(1.5, (depths / a1)[::-1], rates[::-1])) / sensor_rate,
        "linearity_pct": measure.line_deviation_pct(LINEARITY_PHOTONS, means),
        "gain_15": means[-1] / (LINEARITY_PHOTONS[-1] * a1),
        "rms_15": spreads[-1] / a1,
        "error_15_pct": spreads[-1] / np.sqrt(linearity_events) / means.max() * 100.0,
    }


# DEAD TIME OF THE MODES
def duty_losses(channel, wake, recal, windows):
    """Counts a measurement window at each of DUTY_RATES, and the share lost to a wake and to a
    recalibration, both placed at the window's start (the source lit as pd falls)."""
    rng = np.random.default_rng(bench.SEED)
    rows = []
    for rate in DUTY_RATES:
        whole, (wake_lost, recal_lost) = records.window_counts(channel, rng, rate, DUTY_WINDOW,
                                                               [(0.0, wake), (0.0, recal)], windows)
        rows.append((rate, whole, 100.0 * wake_lost / whole, 100.0 * recal_lost / whole))
    return rows


# CALIBRATION OVER SUPPLIES
def calibration(folder):
    """What the model bench found at one supply: its figures and the codes of the search."""
    saved = json.loads((folder / "model.json").read_text())
    figures = saved["figures"]
    return {"a1_mv": figures["a1_model_mv"], "a1_err_pct": figures["a1_err_pct"], "trip": saved["trip_code"],
            "code": saved["code"], "threshold_pe": figures["threshold_pe"], "count_ratio": figures["count_ratio"],
            "peaks": figures["peaks"]}


# TABLES
def list_table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def failed_row(first, error, width):
    return [first, f"failed: {error}"] + [""] * (width - 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds the model bench's run folders CORNER_vdd_SUPPLY")
    parser.add_argument("--supplies", required=True, help="the supplies of the runs, as given to --at vdd=")
    parser.add_argument("--limits", default=str(ROOT / "signoff/medlar.limits.toml"))
    parser.add_argument("--events", type=int, default=100000)
    parser.add_argument("--seconds", type=float, default=0.05)
    parser.add_argument("--linearity-events", type=int, default=10000)
    parser.add_argument("--wake-us", type=float, required=True, help="hit held low after pd falls")
    parser.add_argument("--recal-us", type=float, required=True, help="hit held low by a recalibration")
    parser.add_argument("--duty-windows", type=int, default=200)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--table", default="doc/model_records.rst")
    parser.add_argument("--run", default="", help="words that name the runs, for the table")
    arguments = parser.parse_args()
    runs = pathlib.Path(arguments.runs)
    supplies = arguments.supplies.split(",")
    own = corner_supplies(arguments.limits)

    failed = 0
    long_rows, linearity_rows, supply_rows, duty_rows = [], [], [], []
    for corner in CORNERS:
        nominal = [supply for supply in supplies if float(supply) == own[corner]]
        try:
            if len(nominal) != 1:
                raise ValueError(f"the supplies {arguments.supplies} hold {own[corner]} V {len(nominal)} times")
            channel, a1_tran, _ = bench.channel_from_runs(folder_of(runs, corner, nominal[0]))
            figures = record(channel, a1_tran, arguments.events, arguments.seconds,
                             arguments.linearity_events, pathlib.Path(arguments.out) / corner)
            long_rows.append([corner, f"{figures['a1_mv']:.2f}", f"{figures['a1_err_pct']:.2f}",
                              figures["peaks"], f"{figures['threshold_pe']:.3f}", f"{figures['count_ratio']:.3f}",
                              f"{figures['rate_1p5_ratio']:.3f}"])
            linearity_rows.append([corner, f"{figures['linearity_pct']:.2f}", f"{figures['gain_15']:.3f}",
                                   f"{figures['rms_15']:.2f}", f"{figures['error_15_pct']:.2f}"])
            for rate, whole, wake_pct, recal_pct in duty_losses(
                    channel, arguments.wake_us * 1e-6, arguments.recal_us * 1e-6, arguments.duty_windows):
                duty_rows.append([corner, f"{rate * 1e-6:g}", f"{whole:.1f}", f"{wake_pct:.2f}", f"{recal_pct:.2f}"])
        except FAILURES as error:
            long_rows.append(failed_row(corner, error, 7))
            linearity_rows.append(failed_row(corner, error, 5))
            duty_rows.append(failed_row(corner, error, 5))
            failed += 1
        for supply in supplies:
            folder = folder_of(runs, corner, supply)
            try:
                found = calibration(folder)
            except FAILURES:
                supply_rows.append(failed_row(f"{corner}, {supply} V", why_failed(folder), 8))
                failed += 1
                continue
            supply_rows.append([f"{corner}, {supply} V", f"{found['a1_mv']:.2f}", f"{found['a1_err_pct']:.2f}",
                                found["trip"], found["code"], f"{found['threshold_pe']:.3f}",
                                f"{found['count_ratio']:.3f}", found["peaks"]])

    named = arguments.run or "runs not named"
    lines = [
        ".. Generated by model/long.py (make records); edit the generator, not this file.",
        "",
        "Long records on the model",
        "=========================",
        "",
        f"From the model bench runs in ``{runs}`` ({named}), drawn blocks extracted and the other",
        f"blocks as schematics, at each corner and at the supplies {', '.join(supplies)} V. A failed",
        "run stays in the tables with its reason.",
        "",
        "Spectra and count rates",
        "-----------------------",
        "",
        f"At each corner's own supply: {arguments.events} gated events of the spectrum and",
        f"{arguments.seconds * 1e3:g} ms of dark count record. The threshold is the calibrated one, 9 codes",
        "under the trip code as the logic sets it. The ratios are counts over the primary dark avalanches",
        "of the record (1.5 photoelectrons gives the crosstalk share).",
        "",
    ]
    lines += list_table(["Corner", "A1 (mV)", "A1 error (%)", "Peaks", "Threshold (pe)", "Count ratio",
                         "Ratio at 1.5 pe"], long_rows)
    lines += [
        "Linearity with the sensor's statistics",
        "--------------------------------------",
        "",
        f"At each corner's own supply: {arguments.linearity_events} events at each number of photons",
        f"from {LINEARITY_PHOTONS[0]} to {LINEARITY_PHOTONS[-1]}, on distinct cells at once, with crosstalk,",
        "afterpulses, the cells' gain map and the noise. The deviation is the largest distance of the",
        "mean peaks from their straight line in percent of the largest, as the linearity row measures it",
        "on the transistors. The model's channel is the small-signal one, so this record holds the",
        "sensor's share of the linearity (crosstalk that finds its neighbour already fired); the channel's",
        "own large-signal share is the transistors' linearity row. The last column is the sampling error",
        "of one mean, against which the deviation can be read. In units of A1 the corners differ only",
        "through the noise and the pulse's shape under afterpulses, since the draws of the sensor use one",
        "seed at every corner, so equal rows are what the model gives, not a copied row.",
        "",
    ]
    lines += list_table(["Corner", "Deviation (% of full scale)", "Mean at 15 photons over 15 A1",
                         "Rms at 15 photons (pe)", "Standard error of the mean at 15 (% of full scale)"],
                        linearity_rows)
    lines += [
        "Calibration over supplies",
        "-------------------------",
        "",
        "Each row is one model bench run: the search of the logic on the DAC levels and the comparator",
        "of that run (trip code, and the code 9 under it), the threshold in photoelectrons, the count",
        "ratio of its 20 ms record and the spectrum's peaks of its 50000 events. A1 error compares the",
        "model with the transistors' one-photoelectron pulse at the same corner and supply.",
        "",
    ]
    lines += list_table(["Corner, supply", "A1 (mV)", "A1 error (%)", "Trip code", "Code", "Threshold (pe)",
                         "Count ratio", "Peaks"], supply_rows)
    lines += [
        "Counts lost to a wake and a recalibration",
        "-----------------------------------------",
        "",
        f"At each corner's own supply: {arguments.duty_windows} measurement windows of "
        f"{DUTY_WINDOW * 1e6:g} us at each rate of",
        "photoelectrons, with the sensor's dark counts, crosstalk, afterpulses and the noise, counted",
        "at the calibrated threshold. The host lights the source as pd falls, so hit stays low for the",
        f"first {arguments.wake_us:g} us of the window (the logic's wake count), and a recalibration asked",
        f"for at the start of a window holds hit low for {arguments.recal_us:g} us. The losses are in percent",
        "of the window's counts. A host that waits for cal_done before it lights the source loses",
        "nothing but the time.",
        "",
    ]
    lines += list_table(["Corner", "Rate (Mcps)", "Counts a window", "Lost to the wake (%)",
                         "Lost to a recalibration (%)"], duty_rows)
    pathlib.Path(arguments.table).write_text("\n".join(lines))
    print("\n".join(lines))
    if failed:
        print(f"{failed} records failed; see {arguments.table}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
