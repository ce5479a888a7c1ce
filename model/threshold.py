"""Threshold bench: the real trip at other temperatures and supplies, at the code of the logic's own calibration."""

import os
import pathlib
import re
import sys

import numpy as np

from model import measure
from model.bench import ROOT, BenchError, scalars, simulate, wiring

SUPPLIES = (1.62, 1.71, 1.8, 1.9, 1.98)
TEMPERATURE_STEP = 30.0
TEMPERATURE_RANGE = (-20.0, 85.0)

# Trip run windows (s): the baseline before the event, the event, the quiet span before the ramp
BASELINE = (200e-9, 295e-9)
EVENT = (300e-9, 600e-9)
QUIET = (600e-9, 650e-9)
RAMP_START = 650e-9
RAMP_END = 4.65e-6
RAMP_CURRENT = 40e-6
TRIP_AVERAGE = 20e-9

HEADER = """.include {header}
.include {netlist}
.include {cells}
.include {root}/benches/sipm.spice
"""

CALIBRATION = """medlar-pulse threshold bench: power-up calibration with the logic
{header}.include channel.spice
.include {root}/benches/fixture.spice
.include {root}/benches/host.spice
* reltol 1e-3 and the windows of the startup bench
.option reltol=1e-3
.param vdd_start=0 trel={{min(1.62,vdd)/vdd*1u}} ramp_from=0 tramp=20u cpad=3p cells_idle=256

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

.option klu
.control
set num_threads=1
save v(cal_done) v(cal_fault) v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
tran 0.1n 10u 0 2n
meas tran done_time when v(cal_done)={half} rise=1
meas tran fault_at_end find v(cal_fault) at=9.9u
let cal_done_us = done_time*1e6
let fault_level = fault_at_end
print cal_done_us fault_level
foreach bit 0 1 2 3 4 5
  meas tran bit_at_end find v(xchannel.d$bit) at=9.9u
  let level_$bit = bit_at_end
  print level_$bit
end
.endc
.end
"""

TRIPS = """medlar-pulse threshold bench: trips at code {code}
{header}.include wiring.spice
.include {root}/benches/fixture.spice
.param vdd_start={{vdd}} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code={code} code_step={code} tstep=1

* SENSOR EVENT AND INPUT RAMP
* The event gives A1. The ramp then lowers shaped by about 9 mV/us at tt, as in the calres bench,
* and the run stops at the trip.
Vphoton photon 0 pwl(0 0 300n 0 300.05n 1 300.2n 1 300.25n 0)
xcell anode cathode photon sipm_cell
Idraw 0 anode pwl(0 0 {ramp_start} 0 {ramp_end} {ramp_current})
Btrip trip 0 v=(time>{ramp_start})*v(hit)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shaped) v(hit) v(trip)
{points}
.endc
.end
"""

# reset sets the temperature back to the deck's, so the option follows it.
POINT = """
* {label}
alterparam vdd = {vdd}
reset
option temp = {temp}
stop when v(trip) > 1.2
tran 0.05n {ramp_end} 0 1n
wrdata {label}.txt v(shaped) v(hit)
"""


class Point:
    """One trip run: supply and temperature at the held code, and what it measured."""

    def __init__(self, label, vdd, temp):
        self.label, self.vdd, self.temp = label, vdd, temp
        self.a1 = self.depth = None

    @property
    def residual_pct(self):
        return residual_pct(self.depth, self.a1)


# MEASUREMENTS
def code_from_levels(levels, vdd):
    """The DAC code from the six buffer levels, bit 0 first."""
    if len(levels) != 6:
        raise BenchError(f"{len(levels)} code bits, 6 expected")
    for level in levels:
        if not -0.1 * vdd < level < 1.1 * vdd or abs(level - vdd / 2) < 0.3 * vdd:
            raise BenchError(f"a code bit sits at {level:.3f} V, not at a logic level of {vdd} V")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.WaveformError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def trip_point(time, shaped, hit, vdd):
    """A1 of the event and the depth below the baseline at which hit first rises on the ramp (V)."""
    if time[-1] <= RAMP_START:
        raise measure.WaveformError("the record ends before the input ramp")
    half = vdd / 2
    for start, stop in (BASELINE, QUIET):
        span = (time >= start) & (time <= stop)
        if not span.any() or hit[span].max() > half:
            raise BenchError(f"hit is high on the idle baseline ({start * 1e9:.0f} to {stop * 1e9:.0f} ns)")
    baseline = window_mean(time, shaped, *BASELINE)
    event = (time >= EVENT[0]) & (time <= EVENT[1])
    a1 = baseline - float(shaped[event].min())
    if a1 <= 0:
        raise BenchError("the event does not lower shaped")

    after = np.nonzero((time > RAMP_START) & (hit > half))[0]
    if not after.size:
        raise BenchError("hit never rises on the input ramp")
    first = after[0]
    if hit[first - 1] > half or time[first - 1] < RAMP_START:
        raise BenchError("hit is already high where the ramp starts")
    fraction = (half - hit[first - 1]) / (hit[first] - hit[first - 1])
    trip = time[first - 1] + fraction * (time[first] - time[first - 1])
    depth = baseline - window_mean(time, shaped, trip - TRIP_AVERAGE, trip)
    return a1, depth


def residual_pct(depth, a1):
    """Distance of the trip depth from half of A1, in percent of A1."""
    if a1 is None or depth is None or not a1 > 0:
        raise BenchError("no A1 or trip depth to judge")
    return 100 * abs(depth - a1 / 2) / a1


def analysis_temperatures(text):
    """The temperature of every analysis in an ngspice log, in order."""
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def temperature_points(temp):
    """The calibration temperature and 30 C warmer and colder, held inside the range."""
    low, high = TEMPERATURE_RANGE
    return sorted({temp, max(low, temp - TEMPERATURE_STEP), min(high, temp + TEMPERATURE_STEP)})


# DECKS
def run(folder, name):
    """simulate, and no measure may fail, because ngspice computes on with a failed one's old value."""
    text = simulate(folder, name)
    failed = re.findall(r"(?im)^.*\bmeas\w*\b.*\bfailed\b.*$", text)
    if failed:
        raise BenchError(f"{name}: {failed[0].strip()}")
    return text


def header():
    return HEADER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                         cells=pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def channel(folder):
    """cells/medlar_channel.spice without its block includes, running the built logic from the run folder."""
    logic = ROOT / "build" / "medlar_cal.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing: run make rtl")
    link = folder / "medlar_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    lines = [line.replace("$ROOT/build/medlar_cal.vvp", "./medlar_cal.vvp")
             for line in (ROOT / "cells" / "medlar_channel.spice").read_text().splitlines()
             if not line.lower().startswith(".include")]
    (folder / "channel.spice").write_text("\n".join(lines) + "\n")


def calibrate(folder, vdd):
    channel(folder)
    (folder / "calibration.sp").write_text(CALIBRATION.format(header=header(), root=ROOT, half=vdd / 2))
    names = ["cal_done_us", "fault_level"] + [f"level_{bit}" for bit in range(6)]
    values = scalars(run(folder, "calibration"), names)
    if values["fault_level"] > vdd / 2:
        raise BenchError("the calibration raised cal_fault")
    return code_from_levels([values[f"level_{bit}"] for bit in range(6)], vdd), values["cal_done_us"]


def trips(folder, code, points):
    (folder / "wiring.spice").write_text(wiring(False))
    blocks = "".join(POINT.format(label=point.label, vdd=point.vdd, temp=point.temp, ramp_end=RAMP_END) for point in points)
    (folder / "trips.sp").write_text(TRIPS.format(header=header(), root=ROOT, code=code, points=blocks,
                                                  ramp_start=RAMP_START, ramp_end=RAMP_END, ramp_current=RAMP_CURRENT))
    text = run(folder, "trips")
    ran = analysis_temperatures(text)
    if ran != [point.temp for point in points]:
        raise BenchError(f"the trip runs ran at {ran} C, not at {[point.temp for point in points]} C")
    for point in points:
        record = measure.read_wrdata(folder / f"{point.label}.txt", ["v(shaped)", "v(hit)"])
        point.a1, point.depth = trip_point(record["time"], record["v(shaped)"], record["v(hit)"], point.vdd)


def label(vdd, temp):
    return f"vdd{vdd * 100:.0f}_temp{temp:.0f}".replace("-", "m")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    code, cal_done_us = calibrate(folder, vdd)
    print(f"code = {code}")
    print(f"cal_done_us = {cal_done_us:.4f}")

    supplies = sorted({*SUPPLIES, vdd})
    temperatures = [value for value in temperature_points(temp) if value != temp]
    points = [Point(label(level, temp), level, temp) for level in supplies]
    points += [Point(label(vdd, value), vdd, value) for value in temperatures]
    trips(folder, code, points)

    print(f"{'vdd':>6} {'temp':>6} {'a1_mv':>8} {'depth_mv':>9} {'error_pct':>9}")
    for point in points:
        print(f"{point.vdd:6.2f} {point.temp:6.1f} {point.a1 * 1e3:8.3f} {point.depth * 1e3:9.3f} {point.residual_pct:9.2f}")
    home = next(point for point in points if point.vdd == vdd and point.temp == temp)
    figures = {
        "residual_pct": home.residual_pct,
        "a1_mv": home.a1 * 1e3,
        "supply_residual_pct": max(point.residual_pct for point in points if point.temp == temp),
        "temperature_residual_pct": max([point.residual_pct for point in points if point.temp != temp] or [home.residual_pct]),
    }
    for point in points:
        if point.temp != temp:
            figures[f"residual_{'cold' if point.temp < temp else 'hot'}_pct"] = point.residual_pct
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, KeyError) as error:
        print(f"threshold bench: {error}", file=sys.stderr)
        for name in ("supply_residual_pct", "temperature_residual_pct"):
            print(f"{name} = failed")
        sys.exit(1)
