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
A1 at tt (1/16.1 to 1/18.0 over the corners). The DAC's tap switches are low-Vt, so that a
tap near 0.9 V still settles within a clock cycle at slow transistors, low resistors and
1.62 V. A decoupling block of about 200 pF holds the supply against the edges of
nearby logic. The input stage, the shaper and the decoupling block are drawn in Magic and signed
off on their extracted netlists.

Between measurements the host can raise pd: the analog path then draws well under a microamp,
the anode is held near its operating level by the reference current, and the logic keeps its
code, so the channel is counting again a few microseconds after pd falls. A rising edge of
cal_req recalibrates the threshold with the sensor at its operating bias, with votes that a
dark pulse can't decide, so a drift of supply or temperature after power-up can be trimmed away.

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
| ibias | in | 20 uA into the pin | reference current, sunk by a diode-connected nfet |
| clk | in | CMOS, 10 MHz | calibration clock |
| rst_n | in | CMOS | low holds the logic in reset; it must stay low until vdd is within its range |
| pd | in | CMOS, asynchronous | high powers the analog path down, with the anode held and the code kept; clk may stop from 5 cycles after pd rises until pd falls |
| cal_req | in | CMOS, synchronous to clk | a rising edge while cal_done is high starts a recalibration with the sensor biased |
| hit | out | CMOS | high while a pulse is beyond the threshold, one pulse per event; passed only while cal_done is high and pd is low, and valid from 1 us after the sensor bias ramp ends |
| cal_done | out | CMOS | high once the threshold is set; the host raises the sensor bias after it. Low in power-down, in the wake and during a recalibration |
| cal_fault | out | CMOS | high with cal_done when the search never tripped or the code was clamped at 0 |

Calibration takes 80 clock cycles after reset is released: a 30-cycle settle wait for the
baseline and the DAC, three single votes and three 3-vote majorities of 4 cycles each, and 2
cycles to finish (8 us at 10 MHz). A recalibration on cal_req takes 29 to 77 cycles from the
request edge, and cal_done returns 33 cycles after pd falls.

## Results

The figures below come from the `signoff run` of the CI run of 2026-12-24 on a clean clone of
commit a377d84 (`.ci/run` with an empty HOME, 8 cores, nothing else running, 2384 s or 39.7
minutes as the CI log prints it, SIGNOFF PASS for signoff/medlar.toml and for the three drawn
blocks, all four planted faults caught). `signoff/pending` holds one item: the CI time, which is
over its aim of 30 minutes. The input stage, the shaper and the
decoupling block are drawn, and every channel bench simulates their extracted netlists
(capacitance only, Magic's extraction with parallel fingers merged), with the bias tree, the
comparator and the DAC as schematics; signoff labels such rows schematic because some blocks
are. one_pe_snr and input_loop_pm are also signed off on the drawn blocks alone in
`signoff/medlar_shaper.toml` and `signoff/medlar_rcg.toml`. The noise behind one_pe_snr is an
estimate from .noise integrated over 10 kHz to 500 MHz. The datasheet (`doc/datasheet.rst`)
gives every row at every corner.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| one_pe_snr (A1 over rms noise) | 20 or more | 61.1 | 54.6 at ff_hot | pulse |
| pair_150ns (pulses from two 1-pe events 150 ns apart) | 2 | 2 | 2 at every corner | pair |
| power | 4.6 mW or less | 2.38 mW | tt only | power |
| linearity (1 to 15 pe, % of full scale) | 5 or less | 1.08 | 1.48 at ss_hot | linearity |
| cal_residual (% of A1, 16 mismatch samples) | 10 or less | 0.09 to 2.93 | tt only | calres |
| cal_uncalibrated (stretch, at the no-mismatch run's code) | printed | 0.45 to 99.4 | tt only | calres |
| cal_time | 10 us or less | 7.91 us | 7.99 us at ff_cold and ff_hot | startup |
| model_a1 (model's A1 against the transistors', same corner) | 5% or less | 1.82% | 1.86% at ss_cold | model |
| model_peaks (stretch, separate peaks of the model's spectrum) | 15 or more | 25 | 24 at ss_cold and ff_hot | model |
| input_standing | 340 uA or more | 453 uA | 449 uA at ss_cold | linearity |
| input_loop_pm (worst of 1 pF, 5 pF pad and M1 at 110 uA) | 45 deg or more | 60.6 deg | 56.2 deg at ff_cold | loop |
| dac_step (largest step over A1) | 0.1 or less | 0.058 | 0.062 at ss_cold | dac |
| dac_window (spare codes) | 4 or more | 25 | 25 at tt, ss_cold and ff_cold | startup |
| count_tt, count_corners (events answered by exactly one pulse) | 16 | 16 | 16 at every corner | count |
| logic_bench, logic_cases, logic_reset | 0, 64 or more, 0 | 0, 501, 0 | no corners | logic (Icarus) |
| flow_setup, flow_hold, flow_route | 0 or more, 0 or more, 0 | 4.30 ns, 0.159 ns, 0 | slow and fast | flow (OpenROAD, sky130hd) |

The project's own rows, from the same run:

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| cal_residual_corners (% of A1, no mismatch) | 10 or less | 2.61 | 6.35 at ss_hot | calres |
| supply_move_up, supply_move_back (% of A1 after vdd moves from 1.62 to 1.98 V and back) | 10 or less | 0.08, 3.23 | 2.92 at ff_hot, 4.39 at ss_hot | supply |
| slow_ramp_residual (% of A1 at the final supply, calibrated during a 1 ms ramp) | 10 or less | 2.43 | 5.92 at ss_hot | slowramp |
| supply_residual (% of A1, trip at 1.62 to 1.98 V, code held) | 10 or less | 5.73 | 5.73 at tt | threshold |
| temperature_residual (% of A1, trip 30 C warmer and colder, code held) | 10 or less | 5.97 | 6.73 at ss_hot | threshold |
| settle_after_bias_ramp | 1 us or less | 0.36 us | 0.38 us at ff_hot | settle |
| slow_ramp_cal_time, slow_ramp_window (1 ms supply ramp) | 10 us or less, 4 codes or more | 7.91 us, 26 | 7.91 us, 25 at ss_cold and ff_cold | slowramp |
| snr_comparator_input (A1 over the noise of shaped minus thr) | 20 or more | 56.7 | 49.9 at ff_hot | pulse |
| edge_excursion (clock-edge excursion of shaped minus thr, over A1) | 0.1 or less | 0.029 | 0.040 at ff_cold | edges |
| dac_settle (8-code step to 0.25 code) | 60 ns or less | 14.8 ns | 14.8 ns at tt (29.3 ns at the slow, low-resistor crossing, commit da237ff) | dac |
| loop_pm_pad5p, loop_pm_low_current | 45 deg or more | 71.8, 60.6 deg | 66.7, 56.2 deg at ff_cold | loop |
| pair_unmatched, count_unmatched | 0 | 0, 0 | 0 at every corner | pair, count |
| rate_shift (stretch, baseline shift between pulses at 2 Mpe/s, over A1) | printed | 0.001 | | rate |
| pd_current (supply current in power-down, 20 clock cycles) | 2 uA or less | 0.237 uA | 0.485 uA at ff_hot | pdown |
| pd_anode (100 us of power-down, dark counts and a 10-pe flash) | 0.6 V or less | 0.459 V | 0.496 V at ss_hot | pdown |
| wake_time (pd falling until shaped minus thr is back within 0.05 A1) | 5 us or less | 2.69 us | 2.88 us at ss_cold | modes |
| wake_count, wake_unmatched (16 events from 5 us after the wake) | 16, 0 | 16, 0 | 16, 0 at every corner | modes |
| recal_time (cal_req to cal_done among dark pulses at 1 Mcps) | 10 us or less | 5.78 us | 5.78 us at ss_cold | modes |
| recal_residual (% of A1 after the recalibration) | 10 or less | 3.91 | 5.67 at ss_hot | modes |
| duty_power (stretch, 200 us every 10 ms with one wake) | printed | 48.3 uW | 41.8 to 55.8 uW | modes |
| decap_capacitance (vdd to vss at 1 MHz, signoff/medlar_decap.toml) | 200 pF or more | 206.0 pF | 204.0 pF at ss_hot | decap |
| model_count_ratio (dark counts at the calibrated code over the primary dark avalanches, model) | 0.9 to 1.1 | 0.998 | 0.997 at ss_hot | model |

The model rows are computed by the model from block runs on the same netlists (drawn blocks
extracted, the others as schematics). Rows that are not met or not built yet stand in
`signoff/pending`, which CI prints. The long records on the model (`make records`, outside CI)
are in `doc/model_records.rst`, from runs on commit f217540, with the counts lost to a wake and a
recalibration against the rate of light. The
crossings run (`make crossings`, outside CI) is in `doc/crossings.rst`, from commit da237ff,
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
| benches/ | the ngspice decks that sign-off runs, the sensor model, the photon schedules and their generator, the pulse matcher and the calres bench's post script, which finds the no-mismatch code |
| benches/blocks/ | block testbenches that run by hand with the kit's `.lib` line |
| flow/ | the stock OpenROAD flow for the logic on sky130hd |
| signoff/ | the channel's configuration and one for each drawn block, the locked limits and the pending list |
| model/ | the Python model of the channel and its bench command, and the threshold bench (`python3 -m model.threshold`: calibration with the logic, then the comparator's trip at other supplies and temperatures, code held) |
| tests/ | pytest tests of the pulse matcher, the finger merge, the mirror check, the model's and the threshold bench's measurements and the calres post script, the Icarus test of the logic, and the planted faults |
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
