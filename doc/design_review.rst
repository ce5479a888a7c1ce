Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was worked through with a concrete case, and the plan was changed before any
block was drawn. The last column names the run or test that now covers the case. A second reading
of the plan (cases S1 to S3) came after the first circuits existed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shaped pulse keeps the sensor's 62 ns recovery tail, so a 3-photoelectron pulse and a
       1-photoelectron pulse 150 ns later give one comparator pulse, and at ss the 1-pe pair merges.
     - serious
     - Pole-zero network in the shaper (zero at 62 ns, new pole at 15 ns or less), hysteresis 0.1 to
       0.2 A1, tau_T of 7.5 ns or less.
     - count bench (3-pe then 1-pe at exactly 150 ns), pair bench at every corner
   * - R2
     - A power-good waiting for 1.62 V never fires at ss, where the pin settles at 1.6195 V behind
       the package, so calibration never runs.
     - serious
     - Reset is released where the bench's source reaches the lower of vdd and 1.62 V, and cal_us
       counts from that point.
     - startup bench at ss_cold and ss_hot
   * - R3
     - A 3-cycle vote reads the synchroniser's second flop while it still holds the park response,
       so every vote reads "not tripped" and the search runs to 63.
     - serious
     - A 4-cycle vote decided three edges after the trial edge, majority votes on the three low
       bits only, 60 cycles in all.
     - Icarus logic test with a delayed comparator model, startup bench
   * - R4
     - A1 of 50 to 70 mV cannot be reached, because A1 over the baseline is the cell current over
       I_T times the shaping loss (about 3.5%). A DAC and hysteresis sized from 60 mV miss
       cal_residual, dac_step and pair_150ns.
     - serious
     - Budgets restated around A1 of about 28 mV; LSB and hysteresis sized from the simulated A1.
     - pulse bench (A1 at every corner), dac bench (step over A1)
   * - R5
     - The high-impedance DAC tap settles too slowly for one clock after a 32-LSB step from code 0,
       so trip codes come out 1 to 2 codes high.
     - major
     - Park 8 codes below the trial, I_dac of 5 uA or more, units 1.4 um wide or more, thr at 50 fF
       or less.
     - dac bench settling figure (dac.settle_ns)
   * - R6
     - The residual-error budget did not close (about 10.3% for the worst of 16 samples).
     - major
     - A1 / LSB of 17 so quantisation is centred, filtered bias of the signal-path mirrors, DAC
       current copy sized for 1% sigma.
     - calres bench, 16 mismatch samples with seeded noise at the anode
   * - R7
     - The 7 V sensor bias ramp after calibration pushes about 400 pC into the anode and reads as a
       pulse; a ramp faster than 0.9 us drives the input stage out of regulation.
     - major
     - hit is valid only after cal_done and once the sensor bias has settled; the benches ramp 7 V
       in 2 us and open their count window 1 us after the ramp.
     - count and pair benches
   * - R8
     - A trip code below 8 wrapped to 56 or more in six bits, and a search that never trips was
       not flagged.
     - minor
     - Clamp at 0 and raise cal_fault for a clamp or a search that never trips.
     - Icarus logic test, trip codes 0 to 8, 63 and never
   * - R9
     - CI time is tight against its 30-minute aim.
     - minor
     - Quiet spans run with a maximum step of 0.5 ns or more, and planted faults aim at short benches.
     - CI log run time
   * - S1
     - With a slow supply ramp, a reset released at 1.55 V lets the whole calibration run below the
       supply range, and cal_us comes out negative.
     - major
     - The port table requires rst_n to stay low until vdd is in range, and every bench releases
       reset where cal_us starts.
     - startup bench at every corner; slowramp bench (1 ms supply ramp, slow_ramp_cal_time and
       slow_ramp_window at every corner)
   * - S2
     - The loop was shown stable into the sensor, which looks like 1 kOhm above 3 MHz, but not with
       pad, ESD and wiring capacitance at the anode or at M1's reduced current during a large event.
     - major
     - The loop bench takes the worst margin over a pad capacitance of 1 pF and 5 pF and over M1 at
       its 15-photoelectron current; every bench places 3 pF at the anode.
     - loop bench; the project rows loop_pm_pad5p and loop_pm_low_current hold each case to
       45 degrees on its own
   * - S3
     - Total pulse counts let a double pulse hide a missed event, and a stray pulse from the
       switching logic replace one.
     - major
     - Each hit rising edge is matched to an event: an event counts only with exactly one edge in
       the 100 ns after it, and every edge outside those spans is subtracted.
     - pair and count benches through benches/pulses.py, with its unit tests; the project rows
       pair_unmatched and count_unmatched hold the missed, doubled and stray edges to 0

Changes since the review
------------------------

Four changes to the plan were made while the blocks were designed. Each answers a failing case
found in simulation (see the design notes). They were reviewed with the later changes, in the
review of the changes below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case that led to it
     - Covered by
   * - The regulating amplifier is a pfet pair that holds the anode near 0.3 V against a
       filtered reference, in place of an nfet common source.
     - At ss_cold the common-source amplifier holds the anode at about 0.49 V while M1's drain
       sits at 0.46 to 0.55 V, so M1 leaves saturation and the loop dies.
     - loop bench and linearity bench at every corner
   * - R2 of the pole-zero network returns to a baseline reference fed from the filtered
       standing-sink bias, not to a k/4 copy of the input current.
     - The copy carries every pulse, and its filter either adds 0.4 mV of noise or leaves a
       microsecond tail that holds hit high at realistic count rates.
     - count bench at every corner
   * - The DAC string is fed by equal currents at both ends with its middle tap on an unloaded
       copy of the shaper's baseline reference, in place of a string hung from vss.
     - The baseline is compressed over corners and the string is not, so the search never
       tripped at ff and stopped at codes 8 and 16 at ss. A tap on the reference itself moved
       the threshold with the signal.
     - startup bench (dac_window) and dac bench at every corner, calres bench
   * - The logic waits 30 cycles before the search instead of 10, so calibration takes 80
       cycles (8 us).
     - The baseline and the DAC were still settling during the first votes, and the trip code
       came out 5 codes low at tt.
     - Icarus logic test, startup bench (cal_time) at every corner

Review of the built channel
---------------------------

A reviewer read the landed netlists, logic, benches and notes against the specification, and the
count waveform at tt and the CI report were read with it. Each finding below was checked against
the netlist values or a run. The last column names the run or row that would fail without the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The calres bench moved its own baseline: the noise source's 100 kOhm shunt drew 3 uA from
       the anode in some windows and not in others, 9% of A1 on every measured depth, and the
       "quiet rms" that sized the noise was that step.
     - serious
     - The noise is a seeded PWL current with no DC path, sized from the pulse bench's .noise
       estimate and checked as rms about a local mean; a drifting baseline voids the figure; the
       32 switching inverters of the count bench are in calres too.
     - calres bench (cal_residual, 16 samples at tt, and cal_residual_corners)
   * - B2
     - code = trip - 8 put the threshold 7 to 8 LSB under the trip, one-sided, and the LSB follows
       the resistor sheet while A1 does not (A1 / LSB 15.2 at ss_hot, 18.5 at ff).
     - serious
     - A margin of 9 codes, so the threshold sits 8 to 9 LSB under the trip, and a string unit
       sized for A1 / LSB of 17 on the extracted core. A step that follows A1 over the corners is
       not built, so A1 / LSB still spans 15.8 to 18.0.
     - Icarus logic test (reference model with the margin of 9), cal_residual_corners at every
       corner (9.6% at ss_hot)
   * - B3
     - The replica and shaped took different shares of vdd, so a supply move after calibration
       moved the threshold depth by about 0.07 A1.
     - major
     - The replica's pull-up and current retrimmed to the baseline's supply coupling, and the
       reference leg kept out of triode at ss_cold (C1 below).
     - supply bench (supply_move_up, supply_move_back: met at tt and ss, open at ff in
       ``signoff/pending``), supplydc bench (supply_spread); the slowramp bench calibrates behind
       a 1 ms supply ramp
   * - B4
     - The shared sink gate was kicked through XMsink by the 0.8 V fall of rt in the 7 V sensor bias
       ramp, and moved ref and the replica for about a microsecond after it.
     - major
     - The reference leg has a gate filter of its own; the count and calres windows open 1 us
       after the ramp, and the port table says that hit is valid from then.
     - settle bench (settle_after_bias_ramp, 1 us or less)
   * - B5
     - Clock edges of the 32 inverters put spikes of about one A1 on shaped minus thr, and vss had
       no package impedance in the benches.
     - major
     - vss behind 0.5 Ohm and 1 nH in every bench; the decoupling block medlar_decap (about
       215 pF) in the channel; four count events placed on clock edges.
     - edges bench (edge_excursion, 0.1 A1 or less; 0.78 A1 without the decoupling at tt),
       count bench
   * - B6
     - The sensor bias assumed the anode at 0.4 V, so every bench ran at 6.1 V of excess bias and
       A1 read about 1.7% high.
     - minor
     - The bias supply assumes the 0.30 V that the input stage holds.
     - No row fails without it; it moves every A1 and so every figure taken against A1.
   * - B7
     - The noise at the comparator input (shaped minus thr) was not printed, only the noise at
       shaped.
     - minor
     - The pulse bench prints the .noise estimate of v(shaped, thr) and its ratio to A1.
     - snr_comparator_input, 20 or more
   * - B8
     - The dac bench read v(thr) without checking the operating point, and judged one edge of
       the settling band against a value 180 ns after the step.
     - minor
     - Every code's operating point must exist and put thr inside the string, and both edges of
       the band are judged against a final value taken 1.2 us after the step.
     - dac bench (dac_settle)
   * - B9
     - Stale views: the count plot predated the replica change, matplotlib was not listed, and the
       RTL comments spoke of a removed reservoir.
     - minor
     - The plot is redrawn by ``make plots``, matplotlib is in requirements.txt, and the comments
       are mended.
     - ``.ci/run`` installs requirements.txt; ``make plots``
   * - B10
     - The baseline moves with count rate, and no bench held a steady rate.
     - minor
     - The rate bench fires one photoelectron every 500 ns for 5 us and prints the shift between
       pulses for the model.
     - rate bench (stretch row rate_shift, printed at every corner)

Review of the changes
---------------------

The four changes above and those made for the review of the built channel were reviewed by a
reviewer who had no part in them and had the specification, the plan, the list of changes and
the sources, but not the notes. The reviewer ran the benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold and 1.62 V, XMrefdiode's 1.35 V of Vsg left XMrefleg in triode, so ref and the
       replica followed vdd: at a fixed code shaped minus thr moved from 21.5 to 17.1 mV between
       1.62 and 1.71 V, and the startup bench set codes 29 and 27 at those supplies (0.13 A1).
     - major
     - XMrefdiode, XMref and XMreplica three times wider; the replica's pull-up retrimmed to
       14 R_T units.
     - supplydc bench (supply_spread, 0.1 A1 or less: 0.137 at ss_cold without the fix)
   * - C2
     - At the crossing of ss transistors with low resistors, 1.62 V and -20 C, the DAC's taps sit
       near 0.9 V, where neither switch of a transmission gate conducts: an 8-code step settles in
       385 ns against 60 ns, and calibration lands 2 codes (11% of A1) too near the baseline.
     - major
     - None yet. Wider lvt switches met the settling at the crossing but missed it at ss_cold
       (design notes).
     - crossings run (dac_settle at ss_lowrc_cold); open in ``signoff/pending``
   * - C3
     - The threshold drifts with temperature after calibration: at tt and a fixed code shaped
       minus thr moves by 0.15 mV/C (0.48% of A1 per degree), because the replica and the baseline
       have different temperature coefficients. Warming from 25 to 37 C moves the threshold by
       about 6% of A1.
     - major
     - Found but held back: a longer XMreplica (L = 2.65 against 2, same finger width) cuts the
       drift at a fixed code to 1.2 to 2.6 mV from -20 to 85 C, but moves cal_residual_corners
       to 10.87% and supply_move_up to 10.5% at ss_hot (design notes).
     - no row yet, because the fix is not in; open in ``signoff/pending``
   * - C4
     - The decoupling block's comment claimed that its channel resistance damps the package
       resonance, but the kit's model leaves that resistance out.
     - minor
     - The comment says so.
     - edges bench (the row holds with 0.83 Ohm added in series, 0.034 A1 at ff_hot)
   * - C5
     - CPU time: every bench that calibrates spends 8 us of mixed-signal transient before its
       measurement, and the logic and the kit cells set the cost.
     - minor
     - Larger steps in quiet spans were tried and saved nothing (design notes). The channel
       benches simulate the extracted blocks with parallel fingers merged, and the long
       transients use the KLU solver: the calres deck at tt fell from 721 to 301 s with the same
       figures.
     - CI log run time
   * - C6
     - The calres bench's noise shunt drew 3 uA from the anode (the same fault as B1, found
       independently).
     - serious
     - As B1.
     - calres bench

Review of the run-time changes
------------------------------

The merged netlists, the KLU solver, the parallel signoff runs and the drawn decoupling block
were reviewed by a reviewer who had no part in them, with the diff, the sources, the tool notes
and signoff's help, but not the specification. The reviewer found the merged netlist equal to
Magic's for DC, transient, .ac and .noise to every printed digit at tt (pulse, loop, supplydc),
the mismatch spread of one ``m=10 mult=10`` instance equal to that of ten fingers over 200
samples (2.42 against 2.38 uA), and the small_compensation fault still caught (33.1 deg).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a layout-only change and ``make layout``, a ``signoff sim`` by hand still simulates
       the previous merged netlist, which matches the unchanged schematic: the layout half of the
       small_compensation patch gave 60.7 deg in the loop bench against 33.1 deg.
     - major
     - The README's Use section says to run ``make merged`` after a layout change; the count
       and crossings targets and CI's signoff target build it first.
     - small_compensation fault, whose build is ``make layout merged``
   * - R2
     - The merged netlist did not depend on the block's configuration, which signoff extract reads.
     - minor
     - The rule depends on ``signoff/CELL.toml`` too.
     - Makefile
   * - R3
     - An LVS mismatch now stops ``make test`` in ``make merged``, before any signoff report.
     - minor
     - None: CI still fails, as it must for a layout that does not match. The block's own
       configuration reports the mismatch when run by hand.
     - ``make merged`` exit status
   * - R4
     - The Makefile's comment spoke of the drawn blocks, but every other configuration runs on
       one core beside the channel's.
     - minor
     - The comment says so.
     - Makefile
   * - R5
     - The decoupling block was described as about 215 pF; its schematic gives 201.9 pF at tt and
       1 MHz, and some README lines still treated it as a schematic.
     - minor
     - About 200 pF in the cell and README; the README and datasheet name three drawn blocks
       and the merged netlists.
     - decap_capacitance row (204.0 to 207.5 pF extracted)
   * - R6
     - KLU had been checked only in the calres bench at tt.
     - minor
     - Runs with KLU and the merged netlists: calres with its 16 samples, count, slowramp,
       supply, pair, startup and power (design notes, run time of the channel benches).
     - CI run
   * - R7
     - The merged netlist draws one mismatch value a finger group, so the same seeds give new
       calres samples, and the README quoted the old ones.
     - minor
     - The 16 samples were run again (0.11 to 5.61%) and the README quotes the final CI run.
     - cal_residual row
   * - R8
     - The design notes' merged column for the decoupling block came from Magic's own merged
       extraction, not from ``make merged``.
     - minor
     - The column holds the reviewer's figures with ``make merged`` (edge_over_a1 0.0293).
     - design notes

Review of the model
-------------------

The Python model and its bench were reviewed by a reviewer who had no part in them, with the
sources, the requirements' paragraph on the model and its two rows, the sensor bench model and the
reference documents. The reviewer ran the model bench at tt and ff_hot on the schematic and worked
the model's own functions on those runs in small scripts. The anode-current network, the inverse
FFT's scaling, the noise records' scaling, the wrdata reader and the comparator-edge fit were
found sound, and A1 agreed within 1.2 and 1.4 %.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``model.peaks`` counted every peak with ten events in its bin, so the count followed the
       number of events (14 peaks at 5,000 events, 21 at 80,000) and met 15 with ten times the
       noise, where the 1-photoelectron peak had gone.
     - high
     - Peaks count only in a row from 1 photoelectron, each within 0.25 A1 of its number, and the
       gates alternate between 3 and 10 mean photons, so the first and the fifteenth peaks both
       hold hundreds of events. The 3 % gain spread is marked as an assumption.
     - test_photoelectron_peaks_count_from_one_in_a_row; model_peaks
   * - M2
     - The model set the threshold 8 codes under the trip, the logic 9 (code 28 against 27 at
       tt), and the block runs sat at a code chosen without the comparator's offset, from values
       echoed to six digits.
     - high
     - One margin of 9, as the logic. The bench reads thr at every code at full precision, runs
       the comparator at a first code, and runs the transimpedance, noise and pulse at the code
       that the search would set with the measured set level.
     - test_code_is_nine_under_the_trip_code; model bench
   * - M3
     - At a corner where the logic would raise cal_fault (trip 63 or under 9), the bench went on
       with a clamped code and its rows could pass.
     - medium
     - The bench stops with an error there.
     - test_calibration_code_faults_as_the_logic_does
   * - M4
     - count_ratio came from 585 dark pulses, about 4 % of Poisson scatter, printed to six digits.
     - medium
     - 20 ms of record (about 2,340 pulses), and count_ratio divides the counts by the primary
       avalanches drawn in that record, so the scatter of the draw (3.6 % low with the bench's
       seed) no longer enters it (0.996 at ff_hot, extracted). The dark rate stays at its 25 C
       value, and the note on its source now says that the temperature dependence exists only
       as a plot.
     - model bench
   * - M5
     - shift_over_a1 (0.092) was the mean shift under 2 million photoelectrons a second, while
       the rate bench's figure of that name is the shift between pulses (0.001).
     - medium
     - Renamed mean_shift_over_a1.
     - model bench
   * - M6
     - The crosstalk probability for each neighbour assumed four neighbours for every cell, so
       the array gave 17.5 % against the cited 18.6 %.
     - low
     - p is solved over the array with its edge and corner cells (0.0535).
     - test_crosstalk_total_over_the_array_with_its_edges
   * - M7
     - A cell listed twice kept whichever firing came off its list first, so a photon at 0 ns was
       lost to a dark pulse at 250 ns.
     - low
     - Firings are taken in time order, and a cell fires again with the swing it has regained.
     - test_a_cell_fires_again_in_time_order_with_its_regained_swing
   * - M8
     - The afterpulse release time cited 40 ns where the source's table gives 60 ns for 30 um
       SPADs; the pulse support of 400 ns left 1.6e-3 A1, and dark pulses up to 400 ns before
       a gate were dropped.
     - low
     - 60 ns with the table cited; a support of 600 ns, and the lead before a gate equal to it.
     - model bench

Review after the specification was built
----------------------------------------

The third review read every change since the first landing and ran CI on a clean clone. Its five
cases, D1 to D5, are answered here; the figures "without the fix" come from the same benches run
on a scratch clone with the cells or layout from before the fix (extracted core, ``signoff sim
signoff/medlar.toml BENCH --corner C``), and the design notes hold the attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At a fixed code shaped minus thr rose by about 0.15 mV/C at every corner, because the
       replica copied the reference leg and not rt's share of the baseline, and no row
       calibrated at one temperature and counted at another.
     - serious
     - The DAC's middle tap sits on a node fed by the replica and by a sixth-scale copy of rt's
       whole DC path (diode, output, sink and R_T units, fed from ibias), with a small supply
       pull-down (design notes, threshold over supply and temperature).
     - temperature_residual (threshold bench: calibration at the corner's temperature, the
       comparator's trip 30 C warmer and colder, code held), every corner. Without the fix:
       19.1 % at tt and 15.9 % at ff_hot.
   * - D2
     - A fast part calibrates at about 1.64 V on a 1 ms supply ramp and the supply rises another
       0.34 V: supply_move_up was missed at ff_cold and ff_hot, and the slowramp bench stopped
       12 us after reset.
     - serious
     - As D1: the copy carries XMout's channel-length modulation, so thr follows rt over the
       supply at every corner.
     - slow_ramp_residual (slowramp bench run on to 60 us after the ramp, the trip on a slow
       input ramp at the final supply), every corner; supply_move_up and supply_move_back met at
       every corner. Without the fix the slowramp bench at ff_hot gave no figure: hit was high
       before the slow ramp began, the threshold under 0.3 A1.
   * - D3
     - The tail mirror's reference fingers and the amplifier's pfet row were drawn as one-finger
       islands beside long diffusions, a systematic stress offset that no corner or mismatch
       run sees.
     - major
     - Each mirror is one continuous diffusion with dummies, the reference fingers between tail
       fingers; off dummies in the schematic.
     - ``make mirrors`` (every finger of the two mirrors with the same drain and source area in
       Magic's extraction; 8 odd fingers in each mirror on the old layout);
       ``signoff/medlar_rcg.toml`` DRC, LVS and input_loop_pm, and the planted layout fault.
   * - D4
     - calres took the uncalibrated error at a constant code 29, set before the DAC unit
       changed.
     - minor
     - The bench's post script runs the sample's deck with the mismatch off, once a corner, and
       takes its code (design notes, uncalibrated error from a no-mismatch run).
     - cal_uncalibrated (calres bench, 16 samples); ``tests/test_calres_typical.py``. The
       no-mismatch code at tt is now 28, so the constant moved every sample's figure by one code,
       about 5.7 % of A1.
   * - D5
     - supply_spread read shaped minus thr at operating points and left out the comparator's
       own move with the supply and the rise of A1, so it read met while the trip failed.
     - major
     - supply_spread and its supplydc deck are removed. supply_residual replaces them: the
       comparator's trip at 1.62, 1.71, 1.8, 1.9 and 1.98 V at the code calibrated at the
       corner's supply.
     - supply_residual (threshold bench), every corner, with slow_ramp_residual and the two
       supply rows. Without the fix: 15.8 % at ff_hot.

Two cases of the earlier review that stood open are closed by the same changes: C2, the DAC's
tap tree at the slow, low-resistor crossing, now with low-Vt switches (dac_settle 29.3 ns at
ss_lowrc_cold against 397 ns with the old tree, crossings run in ``doc/crossings.rst``), and C3,
the drift with temperature, by D1's fix and row.

Review of the modes and the threshold hold
------------------------------------------

The fourth review read the changes for the modes and the threshold hold and ran CI on a clean
clone of d21a371 (green in 1769 s on its machine, 12,175 CPU-s). Its cases E1 to E5 are serious
and E6 is the CI budget. The figures "without the fix" come from the same test or bench run on
the files of commit d21a371 unless a commit is named, the figures with it from the CI run of
830473c, and the design notes hold the attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The DAC's tap tree had 126 pfet_01v8_lvt, a device outside the specification's set, and
       nothing checked the devices of the cells.
     - serious
     - Each switch is an nfet_01v8_lvt beside a pfet_01v8, with every body on the string's
       centre (one p-well in a deep n-well on vdd, one n-well), and an estimated load for each
       well (design notes, DAC tap tree on the specified devices).
     - ``tests/test_devices.py`` with its planted cell; it rejects the 126 pfets of d21a371's DAC.
       dac_settle at every corner (2.6 to 8.5 ns) and at the four crossings (5.5 to 11.6 ns,
       ``doc/crossings.rst``, commit caeaaaf), against 27.3 ns at the worst crossing before.
   * - E2
     - The calres deck forked a detached ngspice run that wrote a code into a locked file in the
       run root, which every sample of the corner read: a shared result and a ninth worker that
       signoff did not count.
     - serious
     - The fork, the lock, the file and the post script are gone. Each run takes the
       uncalibrated error at one constant code (code_typical, the calibrated code at tt with no
       mismatch) with its own DAC step.
     - ``tests/test_benches.py``, which fails on d21a371's calres deck at its line 47; the row
       calres_typical_code at tt (0), which holds the constant to the run.
   * - E3
     - In power-down the host's 20 uA kept flowing through XRhold to hold the anode, and
       pd_current counted vdd alone, so the channel took about 20 uA against 2 uA, and a host
       that sleeps its reference was never run.
     - serious
     - The anode is held by a diode-connected nfet_01v8_lvt that carries only the sensor's own
       current. The pdown and modes benches stop the reference 1 us after pd rises and restart
       it as pd falls. pd_current, duty_power and the power row count the ibias pin.
     - pd_current (vdd and ibias, 0.21 to 0.49 uA), pd_anode, wake_time (from the restart),
       wake_count and duty_power at every corner. With the reference left on, as d21a371's hold
       needed, pd_current reads 20.16 uA at tt and 20.43 uA at ff_hot (pdown bench with
       ``--at ref_stop=1``, commit 5fb8119).
   * - E4
     - A search after a reset, or after a wake with nothing calibrated, took single votes on
       bits 5 to 3 with the sensor possibly biased, so one dark pulse could set the code 4 to 18
       codes low.
     - serious
     - Every search reads a bit as a hit only after three overlapped votes have hit, and its
       first miss decides it (4, 6 or 8 cycles a bit); the settle wait is unchanged.
     - Logic-bench case of a reset among dark pulses at the sampling edges: d21a371's logic ends
       on codes 22, 22, 22 and 38 instead of 24, 31, 38 and 49. Monte Carlo at 1e6/s (design
       notes, commit 2cdb14c): 5 of 10,000 power-up searches on another code, against 853 under
       the old rule. cal_time (6.70 to 6.79 us), recal_residual at every corner.
   * - E5
     - A pd pulse narrower than a clock period switched the analog path off while the logic
       never saw it, so cal_done and hit stayed enabled through a 2.4 to 2.9 us restart.
     - serious
     - pd sets a capture flop asynchronously, which is cleared only after the synchroniser has
       seen it, and cal_done is gated by it; the state machine still reads only the
       synchronised pd. Minimum pd width 10 ns.
     - Logic-bench cases of a 20 ns pulse between two edges and across an edge (d21a371's logic
       never slept and raised cal_done 40 and 90 ns after pd fell); planted fault
       ``pd_capture_without_set`` (356 failures).
   * - E6
     - CI sat at its 30-minute aim, and its wall time alone did not show where it stood, since
       the machines differ by about 1.35 times.
     - major
     - The CI log prints its CPU seconds beside the wall time. The calres fork is gone, the
       anode noise of calres and supply is a B source without breakpoints, and the count bench
       takes 10 ns steps (commits 9febd20, bfb5460, 475dbd2 and 0a72d16).
     - The CI log's last line. The CI run of 830473c took 2089 s and 14,739 CPU-s, still over 30
       minutes on its machine, so the CI time stays in ``signoff/pending``.
