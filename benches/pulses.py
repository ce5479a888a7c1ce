#!/usr/bin/env python3
"""Matches the rising edges of hit to the photon events of a bench (post script of the pair and count benches)."""

import argparse
import csv
import os
import pathlib
import sys

import numpy as np

MATCH_NS = 100.0  # an event owns the hit edges in this span after it; it is below the 150 ns spacing


def read_events(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"time_ns", "photoelectrons"}:
        raise ValueError(f"{path}: expected the columns time_ns,photoelectrons")
    times = np.array([float(row["time_ns"]) for row in rows])
    if np.any(np.diff(times) < MATCH_NS):
        raise ValueError(f"{path}: events closer than {MATCH_NS} ns can't be told apart")
    return times


def read_trace(path):
    """time (s) and level (V) columns as ngspice's wrdata writes them; anything else is an error."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected two finite columns of time and level")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def rising_edges(time, level, threshold):
    high = level > threshold
    steps = np.flatnonzero(~high[:-1] & high[1:])
    before, after = steps, steps + 1
    share = (threshold - level[before]) / (level[after] - level[before])
    return time[before] + share * (time[after] - time[before])


def match(edges_ns, events_ns, open_ns):
    """Events answered by exactly one edge in their own span, less every edge that no event owns."""
    edges_ns = edges_ns[edges_ns >= open_ns]
    owned = np.zeros(edges_ns.size, dtype=bool)
    answered = doubled = missed = 0
    for event in events_ns:
        inside = (edges_ns >= event) & (edges_ns < event + MATCH_NS)
        owned |= inside
        hits = int(inside.sum())
        answered += hits == 1
        doubled += hits > 1
        missed += hits == 0
    stray = int((~owned).sum())
    # unmatched counts every way that an event and its pulse can part: it is 0 only when each
    # event has exactly one edge of its own and no edge is left over
    return {"pulses": answered - stray, "edges": int(edges_ns.size), "missed": missed, "doubled": doubled,
            "stray": stray, "unmatched": missed + doubled + stray}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("events", help="the bench's events csv")
    parser.add_argument("--trace", default=None, help="wrdata file of hit (default: $SIGNOFF_DIR/hit.txt)")
    parser.add_argument("--open-ns", type=float, required=True, help="start of the count window")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    trace = arguments.trace or os.path.join(os.environ["SIGNOFF_DIR"], "hit.txt")
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    time, level = read_trace(pathlib.Path(trace))
    if time[-1] * 1e9 < read_events(arguments.events)[-1] + MATCH_NS:
        raise ValueError(f"{trace}: the trace ends before the last event's span")
    edges_ns = rising_edges(time, level, vdd / 2) * 1e9
    for name, value in match(edges_ns, read_events(arguments.events), arguments.open_ns).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"pulses.py: {error}")
