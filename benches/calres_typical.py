#!/usr/bin/env python3
"""Uncalibrated threshold error of a calres run (post script of the calres bench).

The error before calibration is the run's own trip error moved to the code that calibration sets
at the same corner with no mismatch, by this run's own DAC step:

    uncal_error = error - (typical - code) * lsb,    uncal_pct = 100 |uncal_error| / A1

A run without mismatch takes its own code. A mismatch sample needs a run of its own, because the
logic's co-simulation can't run twice in one ngspice session: the sample's deck with the mismatch
switched off and the nominal seed, stopped once calibration is done. Every sample of a corner runs
the same deck, so it runs once: the calres deck starts it beside its own run (--start, which does
nothing when another sample has started it or the run has no mismatch), and each post reads its
code, waiting for it or running it where it is missing.
"""

import argparse
import fcntl
import hashlib
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.bench import BenchError, scalars, simulate  # noqa: E402

# The calibration ends near 8.9 us at every corner, before the sensor bias ramp of 9.5 us.
CALIBRATION_END = 9.4e-6
BITS = 6

CONTROL = f""".control
set num_threads=1
save v(cal_done) {" ".join(f"v(xchannel.d{bit})" for bit in range(BITS))}
tran 0.1n {CALIBRATION_END} 0 2n
let last = length(time) - 1
let done_level = v(cal_done)[last]
let supply_level = supply
print done_level supply_level
let typical = 0
let weight = 1
foreach bit {" ".join(str(bit) for bit in range(BITS))}
  let typical = typical + weight*(v(xchannel.d$bit)[last] gt supply/2)
  let weight = 2*weight
end
print typical
.endc
"""


def nominal_deck(deck):
    """The run's deck with no mismatch, the nominal seed and the calibration only."""
    # signoff sets the switch in the header and again after the control section
    switches = set(re.findall(r"(?m)^\.param MC_MM_SWITCH=(\d)\s*$", deck))
    if len(switches) != 1:
        raise BenchError(f"the deck sets MC_MM_SWITCH to {sorted(switches) or 'nothing'}, one value expected")
    if switches == {"0"}:
        return None
    deck = re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", deck)
    deck, seeds = re.subn(r"(?m)^(\.option seed=)\d+", r"\g<1>1", deck)
    if seeds != 1:
        raise BenchError(f"the deck sets the seed {seeds} times, once expected")
    start, end = deck.find("\n.control"), deck.find("\n.endc")
    if start < 0 or end < start:
        raise BenchError("the deck has no control section")
    return deck[:start + 1] + CONTROL + deck[end + len("\n.endc\n"):]


def typical_code(run_folder, deck, wait=True):
    """The code of the no-mismatch run of this deck, run once for all samples of the corner.

    With wait False it returns None at once where another process holds the run."""
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    folder = run_folder.parent / f"typical_{key}"
    folder.mkdir(exist_ok=True)
    with open(folder / "lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        result = folder / "typical.txt"
        if not result.exists():
            for link in run_folder.iterdir():
                if link.is_symlink():  # the logic's co-simulation image
                    target = folder / link.name
                    target.unlink(missing_ok=True)
                    target.symlink_to(os.readlink(link))
            (folder / "cells.spice").write_text((run_folder / "cells.spice").read_text())
            (folder / "typical.sp").write_text(deck)
            values = scalars(simulate(folder, "typical"), ["done_level", "supply_level", "typical"])
            if values["done_level"] < values["supply_level"] / 2:
                raise BenchError(f"no cal_done by {CALIBRATION_END * 1e6:.1f} us in the run without mismatch")
            result.write_text(f"{int(values['typical'])}\n")
        return int(result.read_text())


def start():
    """From the calres deck's own folder: the no-mismatch calibration in a process of its own.

    The deck's ngspice goes on at once; the child writes its messages to typical_start.log."""
    folder = pathlib.Path.cwd()
    deck = nominal_deck((folder / "run.sp").read_text())
    if deck is None or os.fork():
        return
    os.setsid()
    with open(os.devnull) as nothing, open(folder / "typical_start.log", "w") as log:
        os.dup2(nothing.fileno(), 0)
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            typical_code(folder, deck, wait=False)
        except (BenchError, OSError, KeyError, ValueError) as error:
            print(f"calres_typical.py --start: {error}; the post script runs it again")
            os._exit(1)
        os._exit(0)


def main():
    run_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    log = (run_folder / "run.log").read_text(errors="replace")
    if re.search(r"(?m)^\s*error_mv\s*=\s*failed", log):
        raise BenchError("the run gave no trip error")
    values = scalars(log, ["code", "error_mv", "lsb_mv", "a1_mv"])
    deck = nominal_deck((run_folder / "run.sp").read_text())
    typical = int(values["code"]) if deck is None else typical_code(run_folder, deck)
    uncal_error = values["error_mv"] - (typical - values["code"]) * values["lsb_mv"]
    print(f"typical = {typical}")
    print(f"uncal_pct = {100 * abs(uncal_error) / values['a1_mv']:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--start", action="store_true", help="from the calres deck: run the no-mismatch calibration now")
    if parser.parse_args().start:
        start()
        sys.exit(0)
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print("uncal_pct = failed")
        sys.exit(f"calres_typical.py: {error}")
