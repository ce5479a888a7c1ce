#!/usr/bin/env python3
"""Draws doc/count_tt.png from a count bench run at tt (make plots)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the count run folder, holding levels.txt and hit.txt")
    arguments = parser.parse_args()
    run = pathlib.Path(arguments.run)
    # wrdata writes a time column before each vector: t shaped t thr t anode
    levels = np.loadtxt(run / "levels.txt")
    hit = np.loadtxt(run / "hit.txt")
    window = (levels[:, 0] > 12.5e-6)
    time = levels[window, 0] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, levels[window, 1], label="shaped", linewidth=0.8)
    top.plot(time, levels[window, 3], label="thr", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.set_title("count bench, tt, drawn blocks extracted: 16 events of 1 to 3 photoelectrons")
    hit_window = hit[:, 0] > 12.5e-6
    bottom.plot(hit[hit_window, 0] * 1e6, hit[hit_window, 1], linewidth=0.8, color="black")
    bottom.set_ylabel("hit (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(HERE / "count_tt.png", dpi=90)


if __name__ == "__main__":
    main()
