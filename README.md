# medlar-pulse

medlar-pulse is a SiPM readout channel in SKY130 (sky130A) for a wearable near-infrared
tissue-oximetry chip. It turns the current pulses of a 16 x 16 analog SiPM, whose anode
presents about 59 pF, into one CMOS pulse per detected event, and it calibrates its own
discriminator threshold at power-up.

The anode is held near 0.3 V by a regulated common gate: an lvt input device (M1) whose gate
is driven by a pfet-pair amplifier that compares the anode with a filtered reference, so the
sensor sees a low input impedance while M1 carries 450 uA. M1's drain current is mirrored into
a res_high_po transimpedance, and a pole-zero network cancels the sensor's 62 ns recovery
tail. A continuous-time comparator with hysteresis fires when the shaped pulse crosses a
threshold set by a 6-bit resistor-string DAC. At power-up a successive-approximation search in
SystemVerilog finds the code at which the comparator trips on the idle baseline and sets the
threshold 9 codes (about half a photoelectron) below it. The DAC string is centred on a node that mixes
the shaper's replica of the baseline with a sixth-scale copy of the shaper output's DC path
(XMout, its sink and R_T units, fed from the reference current), so the threshold follows the
baseline over corners, over the supply and over temperature, and each code is about 1/17.5 of
A1 at tt (1/16.1 to 1/18.0 over the corners). Each tap switch is an nfet_01v8_lvt beside a
pfet_01v8, with every body on the string's centre (one p-well in a deep n-well, one n-well), so
that a tap near 0.9 V still settles within a clock cycle at slow transistors, low resistors and
1.62 V. A decoupling block of about 200 pF holds the supply against the edges of
nearby logic. The input stage, the shaper and the decoupling block are drawn in Magic and signed
off on their extracted netlists.

Between measurements the host can raise pd and stop its reference current. The channel then
takes 0.21 to 0.49 uA from vdd and ibias together (row pd_current), and the logic keeps its
code, so the channel is counting again a few microseconds after pd falls. The anode is held by a
diode-connected low-Vt device to vss, at the level that the sensor's own dark current sets: near
0 V as pd rises and in the dark, and 0.17 to 0.35 V at 1 million dark counts a second. A rising
edge of cal_req recalibrates the threshold with the sensor at its operating bias, so a drift of
supply or temperature after power-up can be trimmed away. Every search, at power-up, after a
reset or on request, reads a bit as a hit only after three hits, so no single dark pulse decides
it.

```
             +---------------------------- medlar_channel ----------------------------+
 anode ------| medlar_rcg --drain--> medlar_shaper --shaped--> medlar_comp --+-> kit inverters --> hit
             |                     (mirror, R_T, pole-zero)     thr ^        |              |
 ibias ------| medlar_bias --currents to every block--> medlar_dac -+        |              |
 clk, rst_n,-| kit buffers --> medlar_cal (SystemVerilog) <-- kit inverter --+              |
 pd, cal_req |                                                                              |
             |        code[5:0] --> kit buffers --> medlar_dac       medlar_decap (vdd, vss)|--> cal_done, cal_fault
             +------------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| anode | in | about 0.3 V | SiPM anode pad; the sensor cathode is biased off chip |
| ibias | in | 20 uA into the pin | reference current, sunk by a diode-connected nfet (XMref) to vss. The host may stop it from pd rising and restart it as pd falls. Left on in power-down, its 20 uA still flows through XMref to vss with the pin at 0.70 to 0.76 V, so the channel takes about 20 uA (36 uW at 1.8 V) beyond pd_current and duty_power, which are measured with the reference stopped (pdown bench with the reference left on, commit 5fb8119, whose bias tree is the shipped one) |
| clk | in | CMOS, 10 MHz | calibration clock |
| rst_n | in | CMOS | low holds the logic in reset and wins over pd and cal_req. Released as vdd reaches 1.62 V, with clk running and the ibias reference flowing. A later release delays cal_done by the same time, and the 10 us calibration time holds only for a release within 1.9 us of 1.62 V (80 cycles and one clock edge at 10 MHz) |
| pd | in | CMOS, asynchronous, 10 ns or wider | high powers the analog path down, with the anode held and the code kept. Every pulse of 10 ns or more is taken: cal_done falls at once and returns on the 33rd clock edge after pd falls, and not before the 35th after pd rises. clk may stop from 5 cycles after pd rises until pd falls, and must run from one cycle before pd falls |
| cal_req | in | CMOS, synchronous to clk | a rising edge while cal_done is high starts a recalibration with the sensor biased. cal_done falls on the next clock edge and rises 29 to 53 cycles later. A request during power-down or the wake runs after the wake, and one during a search is ignored |
| hit | out | CMOS | high while a pulse is beyond the threshold, one pulse per event; passed only while cal_done is high and pd is low, and valid from 1 us after the sensor bias ramp ends |
| cal_done | out | CMOS | high once the threshold is set; the host raises the sensor bias after it. Low in power-down, in the wake and during a recalibration |
| cal_fault | out | CMOS | high with cal_done when the search never tripped or the code was clamped at 0 |

Calibration ends at most 80 clock cycles after reset is released (8 us at 10 MHz): a 30-cycle
settle wait, up to three votes on every bit (4 to 8 cycles a bit), and 2 cycles to finish. In the
logic bench it ends 56 to 80 cycles after the release (60 to 76 where cal_fault stays low), and a
recalibration 29 to 53 cycles after the request edge. cal_done returns 33 cycles after pd falls.
On transistors cal_done rose 6.70 to 6.79 us after vdd reached 1.62 V (row cal_time) and 4.18 to
4.38 us after cal_req rose among dark pulses (row recal_time), in the run of the results below.

## Results

The figures below come from the `signoff run` of the CI run of 2026-12-25 on a clean clone of
commit 830473c (`.ci/run` with an empty HOME, 8 cores, no other simulation running, 2089 s and
14,739 CPU-s as the CI log prints them, SIGNOFF PASS for signoff/medlar.toml and for the three
drawn blocks, all five planted faults caught). `signoff/pending` holds four items: the CI time,
which is over its aim of 30 minutes, and the comparator, the DAC and the bias tree, which are
not drawn yet. The input stage, the shaper and the
decoupling block are drawn, and every channel bench simulates their extracted netlists
(capacitance only, Magic's extraction with parallel fingers merged), with the bias tree, the
comparator and the DAC as schematics; signoff labels such rows schematic because some blocks
are. one_pe_snr and input_loop_pm are also signed off on the drawn blocks alone in
`signoff/medlar_shaper.toml` and `signoff/medlar_rcg.toml`. The noise behind one_pe_snr is an
estimate from .noise integrated over 10 kHz to 500 MHz. The datasheet (`doc/datasheet.rst`)
gives every row at every corner.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| one_pe_snr (A1 over rms noise) | 20 or more | 61.2 | 54.6 at ff_hot | pulse |
| pair_150ns (pulses from two 1-pe events 150 ns apart) | 2 | 2 | 2 at every corner | pair |
| power (vdd, with the ibias pin's current at the supply voltage) | 4.6 mW or less | 2.42 mW | tt only | power |
| linearity (1 to 15 pe, % of full scale) | 5 or less | 1.08 | 1.48 at ss_hot | linearity |
| cal_residual (% of A1, 16 mismatch samples) | 10 or less | 0.03 to 2.78 | tt only | calres |
| cal_uncalibrated (stretch, at the fixed code 28) | printed | 0.71 to 63.3 | tt only | calres |
| cal_time (vdd at 1.62 V to cal_done) | 10 us or less | 6.70 us | 6.79 us at ff_cold and ff_hot | startup |
| model_a1 (model's A1 against the transistors', same corner) | 5% or less | 1.94% | 2.05% at ss_cold | model |
| model_peaks (stretch, separate peaks of the model's spectrum) | 15 or more | 25 | 24 at ss_cold and ff_hot | model |
| input_standing | 340 uA or more | 453 uA | 449 uA at ss_cold | linearity |
| input_loop_pm (worst of 1 pF, 5 pF pad and M1 at 110 uA) | 45 deg or more | 60.6 deg | 56.2 deg at ff_cold | loop |
| dac_step (largest step over A1) | 0.1 or less | 0.058 | 0.062 at ss_cold | dac |
| dac_window (spare codes) | 4 or more | 25 | 25 at tt, ss_cold and ff_cold | startup |
| count_tt, count_corners (events answered by exactly one pulse) | 16 | 16 | 16 at every corner | count |
| logic_bench, logic_cases, logic_reset | 0, 64 or more, 0 | 0, 515, 0 | no corners | logic (Icarus) |
| flow_setup, flow_hold, flow_route | 0 or more, 0 or more, 0 | 3.778 ns, 0.159 ns, 0 | slow and fast | flow (OpenROAD, sky130hd) |

The project's own rows, from the same run:

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| cal_residual_corners (% of A1, no mismatch) | 10 or less | 2.63 | 6.40 at ss_hot | calres |
| calres_typical_code (calibrated code with no mismatch less the fixed code 28) | -1 to 1 | 0 | tt only | calres |
| supply_move_up, supply_move_back (% of A1 after vdd moves from 1.62 to 1.98 V and back) | 10 or less | 0.07, 3.30 | 3.25 at ff_cold, 4.28 at ss_hot | supply |
| slow_ramp_residual (% of A1 at the final supply, calibrated during a 1 ms ramp) | 10 or less | 2.26 | 5.84 at ss_hot | slowramp |
| supply_residual (% of A1, trip at 1.62 to 1.98 V, code held) | 10 or less | 5.74 | 5.77 at ff_hot | threshold |
| temperature_residual (% of A1, trip 30 C warmer and colder, code held) | 10 or less | 6.01 | 6.60 at ss_hot | threshold |
| settle_after_bias_ramp | 1 us or less | 0.36 us | 0.38 us at ff_hot | settle |
| slow_ramp_cal_time, slow_ramp_window (1 ms supply ramp) | 10 us or less, 4 codes or more | 6.71 us, 26 | 7.11 us at ff_hot, 25 at ss_cold and ff_cold | slowramp |
| snr_comparator_input (A1 over the noise of shaped minus thr) | 20 or more | 56.8 | 50.5 at ff_hot | pulse |
| edge_excursion (clock-edge excursion of shaped minus thr, over A1) | 0.1 or less | 0.032 | 0.041 at ff_cold | edges |
| dac_settle (8-code step to 0.25 code) | 60 ns or less | 3.4 ns | 8.5 ns at ss_cold (11.6 ns at the slow, low-resistor crossing, commit caeaaaf) | dac |
| loop_pm_pad5p, loop_pm_low_current | 45 deg or more | 71.8, 60.6 deg | 66.7, 56.2 deg at ff_cold | loop |
| pair_unmatched, count_unmatched | 0 | 0, 0 | 0 at every corner | pair, count |
| rate_shift (stretch, baseline shift between pulses at 2 Mpe/s, over A1) | printed | 0.0007 | | rate |
| pd_current (vdd and ibias in power-down, reference stopped, 20 clock cycles) | 2 uA or less | 0.237 uA | 0.492 uA at ff_hot | pdown |
| pd_anode (100 us of power-down, dark counts and a 10-pe flash) | 0.6 V or less | 0.427 V | 0.505 V at ss_cold | pdown |
| wake_time (pd falling, reference restarting, until shaped minus thr is back within 0.05 A1) | 5 us or less | 2.72 us | 2.92 us at ss_cold | modes |
| wake_count, wake_unmatched (16 events from 5 us after the wake) | 16, 0 | 16, 0 | 16, 0 at every corner | modes |
| recal_time (cal_req to cal_done among dark pulses at 1 Mcps) | 10 us or less | 4.18 us | 4.38 us at ss_hot | modes |
| recal_residual (% of A1 after the recalibration) | 10 or less | 3.88 | 5.76 at ss_hot | modes |
| duty_power (stretch, 200 us every 10 ms with one wake, vdd and ibias) | printed | 49.1 uW | 42.5 to 56.7 uW | modes |
| decap_capacitance (vdd to vss at 1 MHz, signoff/medlar_decap.toml) | 200 pF or more | 206.0 pF | 204.0 pF at ss_hot | decap |
| model_count_ratio (dark counts at the calibrated code over the primary dark avalanches, model) | 0.9 to 1.1 | 0.998 | 0.997 at ss_hot and ff_hot | model |

The model rows are computed by the model from block runs on the same netlists (drawn blocks
extracted, the others as schematics). Rows that are not met or not built yet stand in
`signoff/pending`, which CI prints. The long records on the model (`make records`, outside CI)
are in `doc/model_records.rst`, from runs on commit f217540, with the counts lost to a wake and
a recalibration against the rate of light (a recalibration of 7.8 us there, under the earlier
logic, against 5.4 us at most now). The crossings run (`make crossings`, outside CI) is in
`doc/crossings.rst`, from commit caeaaaf, whose circuits and logic are those of the run above,
every row met.

## Use

The project needs the sign-off command `signoff` on the path, with ngspice 45, Icarus Verilog,
Magic, Netgen, KLayout, OpenROAD-flow-scripts (`$FLOW_HOME`) and sky130A under `$PDK_ROOT`. Only a run that ends with
SIGNOFF PASS is signed off; a run that ends SIGNOFF OPEN has every miss listed in
`signoff/pending`.

```
make count      # the main job: the count bench at tt, 16 sensor pulses after power-up calibration
make layout     # the drawn blocks' GDS from their Magic scripts
make merged     # their extracted netlists with parallel fingers merged, which the channel benches simulate;
                # run it after any layout change and before signoff sim by hand
make mirrors    # every finger of the input stage's mirrors has the same diffusion on both sides in Magic's extraction
make test       # unit tests, the Icarus logic test, make mirrors, signoff run on each configuration, the pending list
make crossings  # outside CI: each block's bench at the crossings, written to doc/crossings.rst
make records    # outside CI: long spectra, count rates, linearity and calibration over supplies on the model, written to doc/model_records.rst
make plots tables RUN="the CI run of DATE on commit HASH"
                # the datasheet's plots and electrical table from the runs that signoff run left in build/signoff/
```

`.ci/run` installs what the tests use and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `medlar_channel.spice`, which wires them with the kit cells and the logic |
| layout/ | one Magic script a drawn block (medlar_rcg, medlar_shaper, medlar_decap), which `make layout` runs into build/gds/, the finger merge behind `make merged` and the mirror check behind `make mirrors` |
| rtl/ | the calibration logic `medlar_cal.sv`, its d_cosim wrapper and the Makefile that builds what ngspice loads |
| benches/ | the ngspice decks that sign-off runs, the sensor model, the photon schedules and their generator, the pulse matcher and the modes bench's post script |
| benches/blocks/ | block testbenches that run by hand with the kit's `.lib` line |
| flow/ | the stock OpenROAD flow for the logic on sky130hd |
| signoff/ | the channel's configuration and one for each drawn block, the locked limits and the pending list |
| model/ | the Python model of the channel and its bench command, and the threshold bench (`python3 -m model.threshold`: calibration with the logic, then the comparator's trip at other supplies and temperatures, code held) |
| tests/ | pytest tests of the pulse matcher, the finger merge, the mirror check, the measurements of the model, the threshold bench and the modes bench, the tables, the devices of the cells and the bench decks, the Icarus test of the logic, and the planted faults |
| doc/ | the design review table and the design notes |

## Sensor model

The sensor is a bench model (`benches/sipm.spice`), not part of the IP. It follows Planar CMOS
analog SiPMs: design, modeling and characterization (sections II and III): 30 um microcells with
a 264 kOhm quenching resistor and its 2.5 fF parallel capacitance, a junction capacitance of
232 fF so that 6 V of excess bias gives 1.41 pC a photoelectron, cathode-substrate and
metal-substrate capacitances, and a 100 Ohm edge-contact cathode resistance. Each fired cell is
its own instance with the avalanche of Cova's two-switch model (a photon switch and a latch that
holds while the avalanche current exceeds 50 uA); the idle cells are one lumped branch. Breakdown
moves 30 mV/C and the bench's bias supply tracks it. Every bench places 3 pF of pad, ESD and
wiring capacitance at the anode.

## Model

The Python model (`model/`, numpy and scipy) gives what no transient can afford: the
photoelectron spectrum over many events and the count rate against threshold. Its parameters come
from block runs that the `model` bench makes at the corner that signoff gives, on the same netlists
as every other bench:

- thr at each of the 64 codes (DAC step and window), and the calibrated code 9 under the trip code, as the logic sets it;
- the transimpedance from anode current to shaped, from .ac with the whole sensor at the anode, and
  its value at 0 Hz from .tf;
- the noise density at shaped and at shaped minus thr, from .noise;
- the comparator's set and release levels (hysteresis) from a slow triangle of anode current, and
  its delay from the one-photoelectron pulse.

The sensor side is written as equations (`model/sensor.py`): the charge dV (C_d + C_q), the
recovery R_q (C_d + C_q), and the nodal equations of the fired junction, the cathode and the idle
cells that give the current into the held anode. The 1-photoelectron pulse is the inverse FFT of
that current times the transimpedance. Photon statistics (`model/photons.py`) add Poisson
illumination, dark counts, crosstalk to the four neighbours, afterpulses with the swing that their
cell has regained, and a 3% cell-to-cell gain spread; each value cites its source document. The
bench compares the model's A1 with a transistor 1-photoelectron pulse at the same corner
(`model_a1`) and counts the separate peaks of a 50,000-event spectrum (`model_peaks`). Longer
records are `make records`, which runs the model bench at the five corners and at five supplies
from 1.62 to 1.98 V and writes `doc/model_records.rst`: 100,000-event spectra, 50 ms of dark
counts and the linearity from 1 to 15 photons with the sensor's statistics at each corner's own
supply, and the calibration (trip code, code, threshold, count ratio) at every supply.
