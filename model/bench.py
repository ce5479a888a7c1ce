"""Model bench: block runs at the signoff corner set the model, which is held to the transistors."""

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from model import measure, records
from model.channel import CALIBRATION_MARGIN, Channel, trip_code

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEED = 20261223
SPECTRUM_EVENTS = 50000
SPECTRUM_PHOTONS = (3.0, 10.0)
RATE_RECORD = 20e-3
SHIFT_RATE = 2e6

CIRCUIT = """medlar-pulse model bench: {title}
.include {header}
.include {netlist}
.include {cells}
.include {root}/benches/sipm.spice
.include {wiring}
.include {root}/benches/fixture.spice
.param vdd_start={{vdd}} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code={code} code_step={code} tstep=1
.param iramp=0 photon_level=1

* One cell fires at 300 ns in the pulse run. Iin carries the small signal, and a slow triangle
* in the comparator run.
Vphoton photon 0 pwl(0 0 300n 0 300.05n {{photon_level}} 300.2n {{photon_level}} 300.25n 0)
xcell anode cathode photon sipm_cell
Iin 0 anode dc 0 ac 1 pwl(0 0 1u 0 3u {{iramp}} 5u 0)
"""

# The DC level of every code is its string tap, since the tree carries no DC current: one
# operating point gives all 64, where an operating point per code took half the bench's time
# (each one from scratch, in gmin steps). The taps are the DAC's nodes t1 to t62 and centre, and
# its ports i_dac_sink (code 0) and i_dac (code 63).
TAPS = ["i_dac_sink"] + [f"xdac.t{code}" for code in range(1, 32)] + ["xdac.center"] + \
    [f"xdac.t{code}" for code in range(33, 63)] + ["i_dac"]

CODES = """
.control
op
let thr_at_code = v(thr)
print thr_at_code
{steps}
.endc
.end
"""

CODE_STEP = """let thr_code_{code} = v({tap})
let shaped_code_{code} = v(shaped)
print thr_code_{code} shaped_code_{code}
"""


RUNS = """
.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT AND TRANSIMPEDANCE AT 0 HZ
op
let baseline = v(shaped)
let headroom = v(shaped) - v(thr)
print baseline headroom
tf v(shaped) Iin
let dc_transimpedance = transfer_function
print dc_transimpedance

* TRANSIMPEDANCE
ac lin {points} {step} {stop}
let z_real = real(v(shaped))
let z_imag = imag(v(shaped))
wrdata ac.txt z_real z_imag

* NOISE
noise v(shaped) Iin dec 50 10k 500Meg
setplot noise1
wrdata noise_shaped.txt onoise_spectrum
noise v(shaped, thr) Iin dec 50 10k 500Meg
setplot noise3
wrdata noise_comparator.txt onoise_spectrum

* ONE PHOTOELECTRON ON TRANSISTORS
tran 0.05n 700n 0 1n
meas tran pulse_baseline avg v(shaped) from=200n to=295n
meas tran pulse_bottom min v(shaped) from=300n to=600n
let a1_tran = pulse_baseline - pulse_bottom
print a1_tran
wrdata pulse.txt v(shaped) v(thr) v(hit)

.endc
.end
"""


TRIPS = """
.control
set wr_singlescale
set wr_vecnames
op
let headroom = v(shaped) - v(thr)
set headroom = "$&headroom"
tf v(shaped) Iin
let dc_transimpedance = transfer_function
set transimpedance = "$&dc_transimpedance"

* A slow triangle of anode current moves shaped twice the headroom under thr and back.
let ramp = 2*$headroom/abs($transimpedance)
alterparam iramp = $&ramp
alterparam photon_level = 0
reset
tran 1n 5.5u 0 2n
wrdata trips.txt v(shaped) v(thr) v(hit)
.endc
.end
"""


class BenchError(RuntimeError):
    """A block run or a fit that gives no figure."""


# DECKS
def wiring(direct_codes):
    """benches/analog.spice without its own cell includes, since signoff hands over the cells."""
    lines = []
    for line in (ROOT / "benches" / "analog.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        if direct_codes and line.startswith("Vcode"):
            bit = line[5]
            line = f"Vcode{bit} c{bit} 0 dc 0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def circuit(folder, title, code, direct_codes):
    name = "wiring_codes.spice" if direct_codes else "wiring.spice"
    (folder / name).write_text(wiring(direct_codes))
    return CIRCUIT.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                          cells=pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                          root=ROOT, wiring=name, code=code)


def codes_deck(folder):
    steps = [CODE_STEP.format(code=code, tap=tap) for code, tap in enumerate(TAPS)]
    text = circuit(folder, "thr at every code", 0, True) + CODES.format(steps="".join(steps))
    (folder / "codes.sp").write_text(text)
    return "codes"


def trips_deck(folder, code):
    (folder / "trips.sp").write_text(circuit(folder, f"comparator trips at code {code}", code, False) + TRIPS)
    return "trips"


def runs_deck(folder, code):
    grid_step, points = 0.5e6, 2048
    text = circuit(folder, f"block runs at code {code}", code, False)
    text += RUNS.format(points=points, step=grid_step, stop=grid_step * points)
    (folder / "model.sp").write_text(text)
    return "model"


def simulate(folder, name):
    """Runs a deck; its messages go apart from its output, so that they never split a value."""
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as messages:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=messages)
    text = (folder / f"{name}.log").read_text(errors="replace")
    lines = text.splitlines() + (folder / f"{name}.err").read_text(errors="replace").splitlines()
    bad = [line for line in lines
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder}/{name}.log: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    return text


def levels_at_codes(codes_text):
    """thr and shaped at every code, from the DC run, whose own code (0) must read its tap."""
    selected = scalars(codes_text, ["thr_at_code", "thr_code_0"])
    if abs(selected["thr_at_code"] - selected["thr_code_0"]) > 1e-6:
        raise BenchError("thr is not on the tap of its code")
    thresholds = np.array([scalars(codes_text, [f"thr_code_{code}"])[f"thr_code_{code}"] for code in range(64)])
    shaped = np.array([scalars(codes_text, [f"shaped_code_{code}"])[f"shaped_code_{code}"] for code in range(64)])
    if np.any(np.diff(thresholds) <= 0):
        raise BenchError("thr does not rise with the code")
    return thresholds, shaped


def calibration_code(thresholds, baseline, fall):
    """The code that the search sets, or BenchError where the logic would raise cal_fault."""
    trip = trip_code(thresholds, baseline, fall)
    if trip is None or trip >= 63 or trip < CALIBRATION_MARGIN:
        raise BenchError(f"the calibration would fault: trip code {trip}")
    return trip - CALIBRATION_MARGIN


def scalars(text, names):
    """Values printed as 'name = number' in the log, each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise BenchError(f"the log holds {name} {len(hits)} times, once expected")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise BenchError(f"{name} = {hits[0]} is not a number") from None
    return found


# BLOCK FITS
def comparator_levels(trips):
    """Levels of shaped minus thr where hit rises on the way down and falls on the way back."""
    difference = trips["v(shaped)"] - trips["v(thr)"]
    high = trips["v(hit)"] > 0.5 * trips["v(hit)"].max()
    edges = np.nonzero(np.diff(high.astype(int)))[0]
    if len(edges) != 2 or high[edges[0]] or not high[edges[0] + 1]:
        raise BenchError(f"the comparator run gave {len(edges)} edges of hit, one rise and one fall expected")
    return float(difference[edges[0] + 1]), float(difference[edges[1] + 1])


def comparator_delay(pulse, fall):
    """From shaped crossing the set level to hit at half swing, in the one-photoelectron run."""
    time, difference = pulse["time"], pulse["v(shaped)"] - pulse["v(thr)"]
    after = time > 300e-9
    crossed = np.nonzero(after & (difference < fall))[0]
    hit = np.nonzero(after & (pulse["v(hit)"] > 0.5 * pulse["v(hit)"].max()))[0]
    if not crossed.size or not hit.size:
        raise BenchError("the one-photoelectron pulse does not reach the comparator's set level")
    return float(time[hit[0]] - time[crossed[0]])


def channel_from_runs(folder):
    """The model's channel from the logs and waveform files of the two decks in folder."""
    if not all((folder / f"{name}.log").is_file() for name in ("codes", "trips", "model")):
        raise BenchError(f"{folder} holds no model bench run")
    thresholds, _ = levels_at_codes((folder / "codes.log").read_text(errors="replace"))
    values = scalars((folder / "model.log").read_text(errors="replace"), ["baseline", "dc_transimpedance"])
    ac = measure.read_wrdata(folder / "ac.txt", ["z_real", "z_imag"])
    shaped = measure.read_wrdata(folder / "noise_shaped.txt", ["onoise_spectrum"])
    comparator = measure.read_wrdata(folder / "noise_comparator.txt", ["onoise_spectrum"])
    trips = measure.read_wrdata(folder / "trips.txt", ["v(shaped)", "v(thr)", "v(hit)"])
    pulse = measure.read_wrdata(folder / "pulse.txt", ["v(shaped)", "v(thr)", "v(hit)"])
    if not np.array_equal(shaped["frequency"], comparator["frequency"]):
        raise BenchError("the two noise runs are on different grids")
    grid = ac["frequency"][0] * np.arange(1, ac["frequency"].size + 1)
    if not np.allclose(ac["frequency"], grid, rtol=1e-6):
        raise BenchError("the .ac grid is not uniform from its first point")

    fall, rise = comparator_levels(trips)
    channel = Channel(frequency=ac["frequency"], transimpedance=ac["z_real"] + 1j * ac["z_imag"],
                      dc_transimpedance=values["dc_transimpedance"], noise_frequency=shaped["frequency"],
                      noise_shaped=shaped["onoise_spectrum"], noise_comparator=comparator["onoise_spectrum"],
                      baseline=values["baseline"], thresholds=thresholds, fall=fall, rise=rise,
                      delay=comparator_delay(pulse, fall))
    _, a1_tran = measure.pulse_peak(pulse["time"], pulse["v(shaped)"], (200e-9, 295e-9), (300e-9, 600e-9))
    return channel, a1_tran, pulse


# OUTPUTS
def write_outputs(folder, channel, pulse, amplitudes, rates, depths, figures):
    time, wave = channel.pulse()
    keep = time < 700e-9 - 300e-9
    np.savetxt(folder / "model_pulse.csv", np.column_stack((time[keep] + 300e-9, channel.baseline + wave[keep])),
               delimiter=",", header="time_s,shaped_v", comments="")
    np.savetxt(folder / "amplitudes.csv", amplitudes, delimiter=",", header="amplitude_v", comments="")
    np.savetxt(folder / "rate.csv", np.column_stack((np.arange(depths.size), depths / channel.a1, rates)),
               delimiter=",", header="code,depth_pe,counts_per_s", comments="")
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": float(os.environ["SIGNOFF_VDD"]),
        "baseline_v": channel.baseline, "dc_transimpedance_ohm": channel.dc_transimpedance,
        "a1_v": channel.a1, "sigma_shaped_v": channel.sigma_shaped, "sigma_comparator_v": channel.sigma_comparator,
        "fall_v": channel.fall, "rise_v": channel.rise, "delay_s": channel.delay,
        "thresholds_v": channel.thresholds.tolist(), "trip_code": channel.trip_code, "code": channel.code,
        "figures": figures,
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    thresholds, shaped = levels_at_codes(simulate(folder, codes_deck(folder)))
    simulate(folder, trips_deck(folder, calibration_code(thresholds, shaped[0], 0.0)))
    fall, _ = comparator_levels(measure.read_wrdata(folder / "trips.txt", ["v(shaped)", "v(thr)", "v(hit)"]))
    simulate(folder, runs_deck(folder, calibration_code(thresholds, shaped[0], fall)))
    channel, a1_tran, pulse = channel_from_runs(folder)

    rng = np.random.default_rng(SEED)
    a1 = channel.a1
    amplitudes = records.spectrum(channel, rng, SPECTRUM_EVENTS, SPECTRUM_PHOTONS)
    centres, _ = measure.spectrum_peaks(amplitudes / a1, 0.05)
    codes = np.arange(channel.thresholds.size)
    rates, depths, primaries = records.count_rate(channel, rng, RATE_RECORD, codes)
    dark = rates[channel.code]

    figures = {
        "a1_model_mv": a1 * 1e3,
        "a1_tran_mv": a1_tran * 1e3,
        "a1_err_pct": measure.relative_error_pct(a1, a1_tran),
        "peaks": measure.photoelectron_peaks(centres),
        "noise_mv": channel.sigma_shaped * 1e3,
        "snr_model": a1 / channel.sigma_shaped,
        "lsb_over_a1": channel.lsb / a1,
        "code": channel.code,
        "threshold_pe": channel.depth(channel.code) / a1,
        "hysteresis_pe": channel.hysteresis / a1,
        "delay_ns": channel.delay * 1e9,
        "dark_kcps": dark * 1e-3,
        "count_ratio": dark * RATE_RECORD / primaries,
        "mean_shift_over_a1": -channel.baseline_shift(SHIFT_RATE) / a1,
    }
    write_outputs(folder, channel, pulse, amplitudes, rates, depths, figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
