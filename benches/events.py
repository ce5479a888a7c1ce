#!/usr/bin/env python3
"""Writes the photon schedules of the pair, count, linearity, pdown and modes benches (benches/*_events.spice and .csv)."""

import argparse
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
SEED = 7
WINDOW_OPEN_NS = 12500.0
FIRST_EVENT_NS = 12700.0
GAP_NS = (150.0, 400.0)
FLASH_NS = 0.2
CLOCK_EDGE_NS = 50.0  # the bench clock has an edge every 50 ns
PEAK_NS = 15.0  # photon to shaped peak, roughly
PDOWN_FROM_NS = 6000.0  # pd rises in the pdown bench
PDOWN_LENGTH_NS = 100000.0
DARK_RATE_PER_NS = 1e-3  # 1 million dark counts a second over the array
PDOWN_FLASH_NS = 90000.0
PDOWN_FLASH_CELLS = 10


def count_schedule():
    """16 events of 1 to 3 photoelectrons; the fifth is a 3-pe pulse and the sixth follows it at exactly 150 ns.

    Four events meet a clock edge of the switching logic: two start on an edge, and two start
    PEAK_NS before one so that the edge falls on their peak.
    """
    rng = np.random.default_rng(SEED)
    charges = rng.integers(1, 4, size=16)
    charges[4], charges[5] = 3, 1
    gaps = rng.uniform(*GAP_NS, size=15).round(1)
    gaps[4] = 150.0
    times = FIRST_EVENT_NS + np.concatenate([[0.0], np.cumsum(gaps)])
    for index, lead in ((2, 0.0), (8, 0.0), (11, PEAK_NS), (14, PEAK_NS)):
        times[index] = np.ceil(times[index] / CLOCK_EDGE_NS) * CLOCK_EDGE_NS - lead
    if np.any(np.diff(times) < GAP_NS[0]):
        raise SystemExit("count schedule: an event moved onto a clock edge came closer than 150 ns")
    return list(zip(times.tolist(), charges.tolist()))


def pair_schedule():
    return [(FIRST_EVENT_NS, 1), (FIRST_EVENT_NS + 150.0, 1)]


def linearity_schedule():
    """1 to 15 simultaneous photoelectrons, 600 ns apart so that each starts from a recovered baseline."""
    return [(300.0 + 600.0 * index, index + 1) for index in range(15)]


def pdown_schedule():
    """Dark counts of one cell each at 1e6/s over the power-down window, and a 10-cell flash late in it."""
    rng = np.random.default_rng(SEED)
    gaps = rng.exponential(1.0 / DARK_RATE_PER_NS, size=int(3 * PDOWN_LENGTH_NS * DARK_RATE_PER_NS))
    times = PDOWN_FROM_NS + np.cumsum(gaps).round(1)
    events = [(time, 1) for time in times[times < PDOWN_FROM_NS + PDOWN_LENGTH_NS].tolist()]
    events.append((PDOWN_FLASH_NS, PDOWN_FLASH_CELLS))
    return sorted(events)


# MODES BENCH
# Every time of the modes bench in ns. The deck reads them from the .param line of modes_events.spice.
MODES_SEED = 13
CLOCK_PERIOD_NS = 100.0
PD_RISE_NS = 14030.0
PD_FALL_NS = PD_RISE_NS + 50000.0
CLOCK_STOP_CYCLES = 5  # the host may stop the clock this many cycles after pd rises
WAKE_EVENTS_NS = PD_FALL_NS + 5000.0
REQUEST_NS = 76025.0  # cal_req rises 25 ns after a rising clock edge
DARK_LEAD_NS = 1000.0
RECAL_LIMIT_NS = 10000.0
A1_NS = (13200.0, 87700.0)  # before power-down, and for the residual after the recalibration


def modes_clock():
    """Pulses of the first clock train (edges at 0, 100, ... ns) and the start of the second one.

    The first train ends with the last rising edge inside the 5 cycles after pd rises, and the
    second starts on the same grid at least one period before pd falls."""
    pulses = int((PD_RISE_NS + CLOCK_STOP_CYCLES * CLOCK_PERIOD_NS) // CLOCK_PERIOD_NS) + 1
    restart = np.floor((PD_FALL_NS - CLOCK_PERIOD_NS) / CLOCK_PERIOD_NS) * CLOCK_PERIOD_NS
    return pulses, float(restart)


def modes_wake_schedule():
    """16 events of 1 to 3 photoelectrons, 150 to 400 ns apart, from 5 us after pd falls."""
    rng = np.random.default_rng(MODES_SEED)
    charges = rng.integers(1, 4, size=16)
    gaps = rng.uniform(*GAP_NS, size=15).round(1)
    times = WAKE_EVENTS_NS + np.concatenate([[0.0], np.cumsum(gaps)])
    if times[-1] + 1000.0 > REQUEST_NS - DARK_LEAD_NS:
        raise SystemExit("modes schedule: the wake events run into the dark pulses")
    return list(zip(times.round(1).tolist(), charges.tolist()))


def modes_dark_schedule():
    """Single-cell dark pulses at random times, from 1 us before cal_req rises to the recal_time limit."""
    rng = np.random.default_rng(MODES_SEED + 1)
    start, end = REQUEST_NS - DARK_LEAD_NS, REQUEST_NS + RECAL_LIMIT_NS
    times = start + np.cumsum(rng.exponential(1.0 / DARK_RATE_PER_NS, size=int(3 * (end - start) * DARK_RATE_PER_NS) + 10))
    if times[-1] < end:
        raise SystemExit("modes schedule: too few draws for the dark window")
    if A1_NS[1] - 1500.0 < end:
        raise SystemExit("modes schedule: the residual's quiet span overlaps the dark pulses")
    return [(time, 1) for time in times[times < end].round(1).tolist()]


def modes_spice():
    events = sorted([(time, 1) for time in A1_NS] + modes_wake_schedule() + modes_dark_schedule())
    pulses, restart = modes_clock()
    timing = (f".param t_pd_rise={PD_RISE_NS:.1f}n t_pd_fall={PD_FALL_NS:.1f}n clock_pulses={pulses} "
              f"t_clock_restart={restart:.1f}n t_request={REQUEST_NS:.1f}n t_dark_end={REQUEST_NS + RECAL_LIMIT_NS:.1f}n "
              f"t_a1={A1_NS[0]:.1f}n t_residual={A1_NS[1]:.1f}n")
    return spice("modes", events) + timing + "\n"


def spice(name, events):
    lines = [f"* Generated by benches/events.py ({name} bench photon schedule); edit the generator, not this file."]
    cell = 0
    for index, (time, charge) in enumerate(events):
        start = time
        lines.append(f"Vphoton{index} photon{index} 0 pwl(0 0 {start:.1f}n 0 {start + 0.05:.2f}n 1 "
                     f"{start + FLASH_NS:.2f}n 1 {start + FLASH_NS + 0.05:.2f}n 0)")
        for _ in range(charge):
            lines.append(f"xcell{cell} anode cathode photon{index} sipm_cell")
            cell += 1
    lines.append(f".param cells_fired={cell}")
    return "\n".join(lines) + "\n"


def table(events):
    rows = ["time_ns,photoelectrons"] + [f"{time:.1f},{charge}" for time, charge in events]
    return "\n".join(rows) + "\n"


def generated():
    for name, events in (("count", count_schedule()), ("pair", pair_schedule()), ("linearity", linearity_schedule()),
                         ("pdown", pdown_schedule())):
        yield f"{name}_events.spice", spice(name, events)
        yield f"{name}_events.csv", table(events)
    yield "modes_events.spice", modes_spice()
    yield "modes_events.csv", table(modes_wake_schedule())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a committed file differs from what this writes")
    arguments = parser.parse_args()
    stale = []
    for filename, text in generated():
        path = HERE / filename
        if arguments.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        raise SystemExit(f"stale generated files: {', '.join(stale)}")


if __name__ == "__main__":
    main()
