Design notes
============

Each design failure met while building the channel is kept here with its cause and fix. Figures
are from the schematic unless a note says otherwise, and each names the deck that gave it.

DAC tap too slow for one clock
------------------------------

- Seen in ``benches/blocks/dac_tb.sp`` at tt: an 8-LSB step took far longer than 60 ns to reach
  0.25 LSB.
- Cause: each tap looks into about 210 kOhm, and the bottom resistor's own poly capacitance (about
  0.28 pF at its top end) gave time constants near 80 ns.
- Fix: a 2.9 pF MIM reservoir on tap 0 holds the bottom of the string, so a step settles in under
  30 ns (20.5 ns at tt, 12.8 ns at ss_hot for 24 to 32).

Threshold shift on the coarse votes
-----------------------------------

- Seen in a co-simulation of the logic with the DAC: the first coarse votes saw thr 0.5 LSB low.
- Cause: charge taken by thr and the tree nodes on large code jumps, recovering through the
  reservoir in about 0.7 us. A larger reservoir barely helped (5 pF gave about the same).
- Fix: the logic parks at 23, the first park code, during its settle wait instead of at code 0,
  which halved the shift (0.58 to 0.26 LSB). The remaining shift can cost one code when the
  baseline lies within 0.3 LSB of trial 31 or 47.

Bridge passed x on clock edges
------------------------------

- Seen in the first d_cosim run: one vote lasted 3 cycles and calibration finished in 59 cycles.
- Cause: an adc_bridge with in_low below in_high gives x while an edge crosses the gap, and Icarus
  counts 0 to x to 1 as two rising edges. An x on rst_n also clocked the logic.
- Fix: in_low equals in_high (half the supply) on every bridge into the logic.

Kit cells wired in the wrong pin order
--------------------------------------

- Seen in the first pulse bench run: the supply pin sat at 1.74 V and the code buffers gave 0.47 V.
- Cause: the kit cells were instantiated as A Y VGND VNB VPB VPWR, but their pin order is
  A VGND VNB VPB VPWR Y (or X), so outputs were tied to the supplies.
- Fix: every kit cell instance follows the kit netlist's order.

Regulating amplifier could not hold the anode at ss_cold
--------------------------------------------------------

- Seen in ``benches/blocks/rcg_dc.sp`` at ss_cold with the planned nfet common-source amplifier:
  M1 went into triode, the amplifier's current fell to 3.7 uA and the loop was dead.
- Cause: the pfet threshold magnitude of about 1.1 V at ss_cold puts the shaper's diode, and so M1's drain, at
  0.46 to 0.55 V, while a common-source amplifier holds the anode at its own Vgs of about 0.49 V.
- Fix: a pfet-pair amplifier at 200 uA compares the anode with a filtered 0.3 V reference, so
  the anode sits near 0.3 V and M1 keeps 0.16 V of Vds margin at ss_cold. It costs about
  0.27 mW at 1.8 V.

Input impedance against phase margin
------------------------------------

- Seen in ``benches/loop.sp``: a plain dominant-pole amplifier tuned for Z_in below 30 Ohm gave
  only 37 to 42 degrees with 5 pF of pad capacitance.
- Fix: a series 1.05 kOhm and 0.8 pF from the amplifier output to vss puts a zero near 190 MHz,
  and the amplifier runs at 200 uA. The worst margin over 1 pF, 5 pF and M1 at its
  15-photoelectron current is 55 degrees (ff_cold).

Bias noise through the 22.5 times tail mirror
---------------------------------------------

- Seen in .noise of the input stage: the tail reference's 1/f noise and the filter resistor gave
  about 0.39 mV at the shaper output. An RC that settles in 1 us cannot remove noise at 10 kHz,
  where the shaper still has 2.8 kOhm of gain.
- Fix: degeneration of about 55 mV on both sides of the tail mirror, tail L of 1.5 um, a 10 kOhm
  gate filter and L of 8 um in the bias tree's nfet units.

Baseline replica carried every pulse
------------------------------------

- Seen in the shaper bench with the count schedule: a replica mirrored from the input diode
  carries each pulse, so filtering it either multiplied the filter resistor's noise by about 35
  (396 uV at the output) or left a tail of 1.3 mV per photoelectron for about 3 us, which held
  hit high after 4 or 5 events.
- Fix: R2 returns to a reference of two R_T units fed from the filtered standing-sink bias,
  which has no signal in it.

Baseline spread wider than its window
-------------------------------------

- Seen in the shaper bench over corners: res_high_po alone moved the baseline over 0.84 to 1.17
  times its typical value, which does not fit 0.95 to 1.3 V.
- Fix: an L of 0.5 um on the input mirror, whose channel-length modulation compresses the slow
  corners, and a ninth of the reference current from vdd through 134 kOhm. The coupling from vdd
  to shaped rises from 0.10 to 0.17 V/V at low frequency, which the count bench exercises with 32
  switching inverters on the same supply.

DAC window did not follow the baseline over corners
---------------------------------------------------

- Seen in ``benches/startup.sp`` (first run at each corner): the search never tripped at ff_cold
  and ff_hot, and stopped at trip codes 8 and 16 at ss_cold and ss_hot.
- Cause: the string hung from vss, so its window moved with the full resistor corner, while the
  shaper's baseline was deliberately compressed (previous note).
- Fix: the string is fed by equal currents at both ends and its middle tap is tied to the
  shaper's baseline replica, so code 32 sits on the baseline at every corner and a tap looks into
  12 kOhm or less. The reservoir capacitor and the bottom resistor were removed. With the
  unloaded copy of the reference (below) the trip codes are 39 to 46 at the five corners
  (startup bench).

Baseline and DAC still settling during the first votes
------------------------------------------------------

- Seen in a waveform of the startup bench at tt: the baseline rose 12 mV and the DAC tap 9 mV
  between 3.5 and 6 us, while the search ran from 1.9 us, so the trip code came out 5 codes low.
- Cause: the standing-sink gate filter (50 kOhm and 10 pF) and the DAC reservoir both settled with
  time constants near 0.7 us, and the bias tree itself takes about 1.5 us from the supply ramp.
- Fix: the settle wait of the logic is 30 cycles instead of 10, so calibration takes 80 cycles
  (8 us at 10 MHz, within the 10 us limit), and the sink gate filter is 4 pF.

Sensor bias ramp reads as a pulse
---------------------------------

- Seen in the count bench at tt: hit is high for about 0.5 us during the 7 V sensor bias ramp.
- This is the expected behaviour: the ramp pushes about 400 pC into the anode. hit is valid only
  once the sensor bias has settled, and the benches open their count window 1 us after the ramp.

Watch items seen in the count bench
-----------------------------------

- The shaped output carries spikes of up to +30 mV at the clock edges when the 32 inverters
  switch on the shared supply (``doc/count_tt.png``, count bench at tt). They go away from the
  threshold, so no false hit was seen at any corner, but a spike of the other sign would be one.
- thr dipped by about a tenth of each pulse while the DAC's middle tap sat on the shaper's
  baseline reference (see the next note, which removed it).

Threshold moved with the signal
-------------------------------

- Seen in the first calres runs (16 samples at tt): every sample tripped 22 to 24 mV below the
  baseline on the slow input ramp, against a target of half A1 (about 16 mV), so the residual
  read 15 to 20%.
- Cause: R2 returns shaped to the baseline reference, so a slow input moves that reference by
  about 0.42 times its own swing, and the DAC's middle tap on the reference carried the
  threshold along. Fast pulses moved it by about a tenth.
- Fix: the shaper builds a second copy of the reference (same pfet, two R_T units, 4 pF and the
  134 kOhm pull-up) that nothing of the signal reaches, and the DAC is centred on that copy. It
  costs 62 uA.

Step of the input ramp in calres tripped the comparator
-------------------------------------------------------

- Seen in the same runs: a 10 uA input step in 100 ns reaches shaped through the pole-zero
  network at about four times the DC gain.
- Fix: the bench brings the input to 0.3 A1 over 0.8 us before the slow ramp, and a trip before
  the slow ramp voids the figure.

Injected noise of calres eight times too large
----------------------------------------------

- Seen in the calres runs with the noise switched off around the A1 event: the shaped rms in a
  quiet span read 3.66 to 3.99 mV, against the pulse bench's .noise estimate of 0.51 mV, and
  the slow ramp tripped early (residual 13.7 to 17.1%).
- Cause: the first sizing of the seeded anode noise (0.5 uA at 2 ns steps) took the shaper's
  noise bandwidth as about 15 MHz, which is well short of what the input stage passes.
- Fix: the current is scaled by 0.132 to 0.066 uA, from the measured rms.
- A trrandom voltage multiplied by a gate in a behavioural source stopped every run at 150 ns
  with a time step too small; the noise is now switched by a bench switch with a 100 kOhm shunt.

One calres sample stopped with a time step too small
----------------------------------------------------

- Failure: in the CI run of 2026-12-23 (``signoff run``, calres at tt), mismatch sample 15
  stopped at 13.06 us with "timestep too small" on the clock source's branch, so 15 of 16
  samples gave a residual. The same deck run by hand with the same seed stopped at the same
  point, so the failure is repeatable, not a load effect.
- Cause: not traced to one node. It falls 50 ns after the input ramp starts and the injected
  noise is switched back on, near a clock edge, with the trapezoidal rule.
- Fix: the calres deck integrates with gear. Sample 15 then finished by hand with a residual of
  17.7% (and 17.6% with gmin raised to 1e-11 under the trapezoidal rule, which also ran
  through).

Attempts on the calibration residual
------------------------------------

The residual row is open. Each attempt below ran the calres bench with 16 fixed-seed samples at
tt on the schematic.

1. Slow pre-ramp of the input before the measuring ramp, so the ramp's own step does not trip
   the comparator: every sample still read 22 to 24 mV of trip depth, 15 to 20% (the threshold
   followed the input through the DAC's tap on the loaded reference).
2. DAC centred on an unloaded copy of the reference: the depth fell to 14.1 to 15.3 mV in the
   six samples that finished before the next change, 5.9 to 9.5%, with the injected noise still
   on during the A1 event, which inflated A1.
3. Noise switched off around the A1 event and rescaled to the .noise estimate: 15.6 to 19.6%.
   The slow ramp trips at 10 to 11.4 mV of depth, 4 to 5 mV early. A waveform of sample 1 (the
   calres deck with its seed, run by hand with the signals written out) shows why: the quiet
   span after the 7 V sensor bias ramp is not quiet. shaped is 1.1082 V before the ramp, 1.1102 V
   at 12.0 us, 1.1052 V at 12.6 us and still falls by 2.8 mV/us, and the replica and thr move by
   a few mV with it. The bench's 3.6 to 4.0 mV "rms" in that span is this drift, not noise
   (0.5 uA and 0.066 uA of injected noise gave the same figure). The threshold set before the
   ramp is therefore judged against a baseline that is still recovering from it. The next step
   is to find the slow node disturbed by the ramp (the filtered gates and the replica are the
   candidates), and to give the count and calres benches a settling check on the baseline.

Clock-edge spikes at the comparator input
-----------------------------------------

- Seen in the edges bench at tt (``signoff sim signoff/medlar.toml edges --corner tt``, schematic),
  with vss behind the same 0.5 Ohm and 1 nH as vdd and 32 kit inverters switching on the clock:
  vss bounced by +47 / -66 mV and vdd by +-31 mV at each edge, and shaped minus thr moved by
  +26 / -22 mV, 0.78 of A1. An event on an edge would lose most of its amplitude, and the
  negative spikes are close to a false hit.
- Cause: no charge is stored on chip, so each edge's current comes through the package
  inductance. thr follows vss almost one to one through the replica's resistors and gate
  capacitor, while shaped follows it about half as much.
- Fix: a decoupling block (medlar_decap) of eight thin-oxide nfet gates, about 215 pF between
  vdd and vss. The same run then gives 0.82 mV, 0.027 of A1. Three units (80 pF) gave 1.7 mV,
  so the size keeps a margin for the corners and the extracted wiring. The decoupling is not
  drawn yet.

Baseline under a steady count rate
----------------------------------

- Run: the rate bench at tt (``signoff sim signoff/medlar.toml rate --corner tt``, schematic), one
  photoelectron every 500 ns for 5 us (2 million a second), each in a cell of its own.
- The level of shaped just before each event stays within 0.04 mV of the idle baseline, because
  the pole-zero network has returned each pulse to the baseline within 400 ns. The mean of shaped
  over the last microsecond sits 2.8 mV (0.093 A1) below the idle baseline, which is the area of
  the pulses themselves (2.8 uA of average cell current through the DC transimpedance).
- For the model: at a steady rate R the threshold sees no shift between pulses up to at least
  2 million photoelectrons a second. Pile-up at random arrivals adds the tails of earlier pulses,
  and the mean output moves by about 1.4 mV (0.047 A1) per million photoelectrons a second.

Input stage devices drawn at the origin
---------------------------------------

- Seen in the first ``signoff extract`` of medlar_rcg: the layout held 32 lvt fingers where the
  schematic has one merged M1, and every net of the devices was shorted to every other.
- Cause: the kit's draw procedures reset the box to 0 0 before drawing, so every device painted
  into the top cell landed on the origin.
- Fix: each device is generated into a cell of its own by the kit's gencell procedure and placed
  with its centre on the planned point.

Input stage DRC on the first matched layout
-------------------------------------------

- Seen in ``signoff run signoff/medlar_rcg.toml --only drc,lvs``: LVS matched, and DRC found
  three rules broken. Metal 1 pads under the minimum area (KLayout m1.6, Magic met1.6) on the
  unused gate-contact rows of the 0.35 um devices, 0.25 um between the anode bar, which is over
  3 um wide, and the tail-gate strip (m2.3ab), and 69 places of n-diffusion in the tail row and the
  amplifier's mirror more than 15 um from a p-tap (LU.2).
- Fix: a bar over every unused pad row, the anode bar trimmed to 0.3 um from the strip, and two
  substrate tap strips across the block, one under the tail row and one between it and M1. The
  degeneration resistors moved down 1 um to make room for the lower strip. The rerun passed.

Loop bench with blocks that have no layout
------------------------------------------

- Seen in ``signoff run signoff/medlar_rcg.toml``: with medlar_bias and medlar_shaper listed as
  cells with an empty layout, the locked row input_loop_pm failed with "has no layout yet; met on
  the schematic", although the input stage itself was extracted.
- Fix: the configuration takes the two schematics through its SPICE includes instead, and lists
  only medlar_rcg as a cell. signoff then notes the kit devices of the loop deck that are in no
  layout. Once the shaper is drawn, it can be listed there with its layout.

Input stage layout
------------------

The input stage is drawn in Magic from the kit's device generators and is 104.6 um by
130.6 um (13,661 um²) inside one substrate ring. From the bottom up it holds the degeneration
resistors, the tail mirror, M1 beside the amplifier's nfet mirror, the pfet pair in an n-well
of its own on pair_source, the bias pfets in an n-well on vdd, and at the top the anode reference's resistor and capacitors.
The tail-gate filter and the compensation network sit on the right, beside the amplifier.

- Tail mirror: one continuous diffusion of 55 fingers of 18 um at one pitch, in the order
  D D T11 d R d T23 d R d T11 D D, where T is the 22.5 times tail, R a finger of the reference
  and D and d dummies with their gates on vss. Every active finger has a finger or a dummy on
  each side inside the same diffusion. The row is symmetric about its middle.
- The d dummies keep the reference's stripes apart from the tail's. Their stripes belong to two
  nets, so the schematic lists them as off devices (XMdummy_ref_drain, XMdummy_ref_source1 and
  XMdummy_ref_source2), and the end dummies next to the tail's outer anode stripes as
  XMdummy_anode. The outer dummy at each end lies wholly on vss and is left out of the
  schematic.
- Degeneration: thirteen 2.85 by 7.5 um strips in one orientation, D t t r t t r t t r t t D,
  with the reference's three units (r) spread among the tail's eight (t) and a dummy at each end.
- Regulating amplifier: M2 and M2_ref split into two halves each, in common centroid as
  A B B A with a shorted dummy at each end. The amplifier's nfet mirror is drawn the same way.
- Bias pfets: one continuous diffusion of 56 fingers of 12 um, with Mamp_ref and Mvref between
  the two halves of Mamp_tail, two dummies between neighbouring devices and three at each end.
  Every device has vdd on its outer stripes, so every dummy lies wholly on vdd and the
  schematic does not list them.
- Guard rings: a p-tap ring around the block with tap strips between the rows, and an n-tap ring
  inside each n-well.
- The anode runs from the tail drains to the sources of M1 on a 10 um wide metal 3 sheet, and
  M1's drain and anode each take one 9.5 um wide metal 2 bar across its 16 fingers.

The figures below come from ``signoff run -j 1 signoff/medlar_rcg.toml`` of 2026-12-23 on the
working copy that became commit 19dc5d6, on the extracted stage. The run ended SIGNOFF PASS,
and the planted fault missing_degeneration_via was caught by LVS.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
   * - DRC (Magic and the kit's KLayout deck)
     - no error
   * - LVS (netgen)
     - match, 32 devices and 8 ports
   * - Wiring capacitance
     - 1216 fF
   * - input_loop_pm at tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 60.6, 63.6, 65.2, 56.2, 58.6 deg

The same layout in the channel, with the other drawn blocks extracted and the rest as
schematics, gave at tt (``signoff sim signoff/medlar.toml BENCH --corner tt``,
commit 19dc5d6):

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at tt
   * - pulse
     - A1 = 27.8 mV, noise 0.456 mV, snr_1pe 60.9, snr_thr 56.8
   * - loop
     - input_loop_pm 60.6 deg, pm_pad5p 71.8 deg, pm_low_current 60.6 deg
   * - linearity
     - 1.12% of full scale, standing current 453 uA

Reference fingers of the mirrors on islands of their own
--------------------------------------------------------

- Seen in the extracted input stage: each reference finger of the tail mirror was a one-finger
  island beside tail islands of 11 and 23 fingers (ad and as of 5.22 um² against 2.61 inside the
  tail), and the bias pfet row drew Mamp_ref and Mvref the same way beside Mamp_tail.
- Cause: the diffusion-length stress of a short island shifts the threshold of the reference
  against the output fingers. Magic writes no sa or sb, so no corner or mismatch run can show
  the offset, and a few mV of it move the tail current by about 1% a mV and the baseline by
  about two codes.
- Fix: both rows are one continuous diffusion at one pitch, with dummies beside every reference
  device and at the ends (see the input stage layout above). The extraction now gives every
  mirror finger 2.61 um² (nfet) or 1.74 um² (pfet) on each side. The input loop margin moved by
  0.1 deg or less at each corner (60.7, 63.6, 65.3, 56.3 and 58.7 deg before). ``signoff sim signoff/medlar.toml pulse --corner tt`` gave
  snr_1pe 60.9 (A1 27.79 mV, noise 0.456 mV) against 61.1 (27.83 mV, 0.456 mV) on the islands
  of commit ef12e82, both on the extracted stage and shaper.

LVS of the continuous tail row
------------------------------

- Seen in the first ``signoff extract signoff/medlar_rcg.toml medlar_rcg`` of the continuous
  row: 8 nfet_01v8 groups in the layout against 4 in the schematic, with two unmatched source
  nets.
- Cause: the dummies inside the tail row share their stripes with the reference and the tail,
  so they are devices between two nets with their gates on vss, which the schematic lacked.
- Fix: the schematic lists them as off devices, each with half of every stripe it shares, as
  the extraction gives it. LVS then matched, and DRC was clean on the first run.

Sensor bias ramp kicked the shared sink gate
--------------------------------------------

- Seen in the settle bench at tt (``signoff sim signoff/medlar.toml settle --corner tt``, run by
  hand with the inner nodes written out, schematic): rt falls by 0.69 V during the 7 V sensor
  bias ramp and comes back at its end. sinkgate rose by 2 mV at the end of the ramp, the replica
  and thr by 6 mV, and shaped by only 2.3 mV, so shaped minus thr moved by 3.9 mV (0.11 A1) and
  took 0.49 us to come within 0.05 A1 of its final value.
- Cause: XMsink's overlap capacitance couples rt's swing onto sinkgate (about 20 fF against
  5 pF), and the same gate set the reference leg. The reference leg moves the replica through
  the pfet mirror three times as much as a sinkgate step moves the baseline, where the sink
  and the reference partly cancel.
- Fix: the reference leg has a 50 kOhm, 4 pF gate filter of its own from the sink diode. The
  replica then moves by 1.4 mV, since the diode node still carries about a third of the kick.
  A cascode on XMsink, with its gate on the sink diode, was tried first: it halved the kick on
  sinkgate but left XMsink at 0.13 V of Vds at tt and raised rt's supply coupling (next note),
  so it was dropped.
- The settle bench (fixed code, no logic) now gives 0.20 to 0.43 us over the five corners,
  held by the project row settle_after_bias_ramp at 1 us.

Threshold depth moved with the supply
-------------------------------------

- Seen in operating points of the analog blocks at a fixed code, vdd stepped from 1.62 to
  1.98 V (schematic): shaped moved by 64 to 93 mV over the corners and thr by 62 to 94 mV, so the
  threshold depth changed by +2.4 mV at tt, -0.7 mV at ss_cold, +4.8 mV at ss_hot, +1.2 mV at
  ff_cold and +1.7 mV at ff_hot, up to 0.15 A1.
- Cause: shaped takes 0.22 of rt, and rt follows vdd more than the reference does, through
  XMout's channel-length modulation at low Vsd (0.32 V at ss_hot and 1.62 V). The replica
  copies the reference only.
- Fix: the sink degeneration is 12 kOhm a unit, which holds rt about 120 mV lower (about 95 uA
  of sink) and gives XMout that much more Vsd, and the replica has a 125 kOhm pull-up with a 3 %
  narrower pfet, which matches its supply coupling to the baseline's on average and puts it
  about 9 mV under the baseline at tt. At a fixed code the depth then moves by -0.1, -2.8, +2.2,
  -1.1 and -0.8 mV. The spread between ss_cold and ss_hot (about 5 mV) did not change with the
  pull-up or the replica's level; it comes from the reference's own supply coupling, which
  falls from 0.26 to 0.22 V/V between -20 and 85 C at ss while rt's does not.
- The supply bench calibrates at 1.62 V with noise and the logic load, moves vdd to 1.98 V and
  back, and takes the calres figure at each level. Results are in the table of the last note.

Threshold margin
----------------

- The review of the built channel found the margin one-sided: the trip lies between codes
  T - 1 and T, so code T - 8 put the threshold 7 to 8 LSB below it.
- Fix: the logic subtracts 9 codes, 8 to 9 LSB and 8.5 on average, which is half of A1 at A1/LSB
  of 17.
- A1/LSB after the shaper changes, with A1 taken while the comparator does not switch (code 63
  and 0 in the analog blocks, schematic): 16.9 at tt, 16.1 at ss_cold, 16.2 at ss_hot, 17.5 at
  ff_cold and 17.9 at ff_hot, against 15.2 to 18.5 in the review. The lower sink degeneration made A1
  follow the resistor corner more closely. The DAC current is still a fixed copy of ibias, so
  the remaining +-5 % of A1/LSB is not tracked, and at ss, where A1/LSB is 16.1, 8.5 codes are
  0.53 A1. A current that follows A1 needs a voltage that stays put over process and
  temperature, and a Vgs over a resistor moves with temperature far more than A1 does.

Calres bench loaded the anode in some windows only
--------------------------------------------------

- Found in the review of the built channel: the 100 kOhm shunt behind the noise switch drew
  3 uA from the 0.30 V anode during calibration and the trip ramp but not in the baseline
  window, 2.8 mV at shaped. The drift and the "quiet rms" of attempt 3 were that step.
- Fix: the noise is a seeded PWL current (``benches/noise.py``, 4 ns points, zero around the A1
  event) with no DC path, scaled to 0.51 mV at shaped (1.05 mV for 1 uA in a run of the analog
  blocks). The bench checks it as the rms about the mean of two 250 ns spans before the event,
  and a baseline in those spans more than 2 % of A1 from the noise-free baseline voids the
  figure, as does noise a quarter away from its estimate. The count bench's 32 switching
  inverters are included.
- The slow ramp runs at about 8 mV/us and the run stops at the trip, which takes the run to
  about 14.5 us. A run of 4 us cost the same 180 s with a 10 ns step limit as with 2 ns,
  because the steps are set by the clock edges and the noise points, and about two thirds of
  the time goes into loading the devices, most of them the DAC's 252 switches.

Supply bench at the corners
---------------------------

Each run calibrates at 1.62 V with the seeded noise and the logic load, moves vdd to 1.98 V,
then back to 1.62 V (``signoff sim signoff/medlar.toml supply --corner CORNER``, schematic, one
corner a run). The error is the trip depth minus half of A1, both taken at the supply level.

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 at 1.98 V, mV
     - Error at 1.98 V, mV
     - Row supply_move_up, %
     - A1 back at 1.62 V, mV
     - Error back at 1.62 V, mV
     - Row supply_move_back, %
   * - tt
     - 31.4
     - -1.58
     - 5.03
     - 30.2
     - +0.68
     - 2.26
   * - ss_cold
     - 33.4
     - -2.68
     - 8.01
     - 31.6
     - +2.71
     - 8.59
   * - ss_hot
     - 34.8
     - +2.50
     - 7.19
     - 32.6
     - +2.99
     - 9.17
   * - ff_cold
     - 27.0
     - -2.75
     - 10.15 (missed)
     - 26.7
     - +0.02
     - 0.08
   * - ff_hot
     - 28.9
     - -2.90
     - 10.03 (missed)
     - 28.1
     - -0.49
     - 1.74

- supply_move_up is missed at ff_cold and ff_hot by 0.15 and 0.03 points. The move itself (the
  error at 1.98 V less the error at 1.62 V) is -2.3, -5.4, -0.5, -2.8 and -2.4 mV at tt, ss_cold,
  ss_hot, ff_cold and ff_hot. That is about 1.5 mV more negative than the operating points at a
  fixed code predicted, and a share of it is the rise of A1 with vdd (0.8 to 1.9 mV of A1, so
  0.4 to 0.9 mV of target). The rest is not yet traced; the comparator's offset against its
  supply is the first suspect.
- A shift of the replica's supply coupling alone cannot pass every corner. It would take about
  +1.5 mV to pass ff, which puts ss_hot at about 12 %, where the error at calibration is already
  +3.0 mV. ss_hot's error at calibration comes from A1/LSB of 16.2 (8.5 codes are 0.525 A1) and
  the trip's place within its code, so the two fixes left are a DAC step that follows A1 and a
  smaller step. By estimate, a window of about 2.5 A1 would still hold the trip codes over the
  corners and the mismatch.

Calibration residual after the review's changes
-----------------------------------------------

Attempt 4 on cal_residual, and the first on cal_residual_corners. The calres bench of the notes
above ran at tt with 16 fixed-seed mismatch samples and at the five corners without mismatch
(``signoff sim signoff/medlar.toml calres -j 3``, schematic, 72 minutes of wall time on three
cores).

- cal_residual is met: 0.29 % best and 5.88 % worst (sample 13) over the 16 samples, with the
  uncalibrated error (cal_uncalibrated) at 1.4 % to 52.6 %. The noise read 0.50 to 0.51 mV and
  the baseline drift 1.0 to 1.2 % of A1 in every sample.
- cal_residual_corners is missed at ss_hot only: 2.64 % at tt, 9.46 % at ss_cold, 10.12 % at
  ss_hot, 1.14 % at ff_cold and 0.70 % at ff_hot. Both ss corners set the threshold about
  3 mV deeper than half of A1, from A1/LSB of 16.1 and 16.2 (previous note).
- A step 3 % shorter (l_unit near 1.90) centres A1/LSB on 17.5 and would bring ss_hot near
  8.5 %, with ff near -1 %, but it moves every depth the same way as the supply moves, so
  supply_move_up at ff would go from 10.0 to about 11.5 %. It was not run. The fix that serves
  both rows is a DAC step that follows A1.

Other rows after the changes
----------------------------

The rows below ran once each after the last cell change (``signoff sim signoff/medlar.toml BENCH``,
schematic) and are met at every corner they hold at.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure over the corners
   * - one_pe_snr, snr_comparator_input
     - 52.6 to 69.5, 50.5 to 66.2
   * - pair_150ns, pair_unmatched
     - 2, 0
   * - power (tt)
     - 2.18 mW
   * - linearity, input_standing
     - 0.70 to 1.49 %, 449.6 to 454.6 uA
   * - input_loop_pm, loop_pm_pad5p, loop_pm_low_current
     - 55.3 to 64.8, 65.7 to 76.4, 55.3 to 64.8 deg
   * - dac_step, dac_settle
     - 0.055 to 0.065, 6.6 to 24.3 ns
   * - cal_time, dac_window (startup)
     - 7.90 to 7.99 us, 19 to 25 codes (trip codes 32 to 44)
   * - slow_ramp_cal_time, slow_ramp_window
     - 7.90 to 7.91 us, 19 to 25 codes
   * - settle_after_bias_ramp
     - 0.20 to 0.43 us
   * - count_tt, count_unmatched (tt)
     - 16, 0
   * - logic_bench, logic_cases, logic_reset
     - 0, 233, 0

Reference leg in triode at ss_cold and 1.62 V
---------------------------------------------

- Seen in the review of the changes (operating points at a fixed code of 26, ss_cold,
  schematic): shaped minus thr read 21.46 mV at 1.62 V and 17.12 mV at 1.71 V, then rose again
  to 18.66 mV at 1.98 V. The startup bench at ss_cold set code 29 at 1.62 V and 27 at 1.71 V,
  so a channel calibrated at the bottom of the supply range moves its threshold by 0.13 A1 when
  the supply rises by 90 mV.
- Cause: XMrefdiode needs a Vsg of 1.35 V at ss_cold, which leaves refdiode at 0.27 V and
  XMrefleg at a Vds of 0.11 V against a Vdsat of 0.12 V. Its current, and with it ref and the
  replica, then follows vdd.
- Fix: XMrefdiode, XMref and XMreplica three times wider at the same ratios, which raises
  refdiode to 0.38 V at 1.62 V, and the replica's pull-up retrimmed from 125 to 121 kOhm. The
  same operating points (scratch deck of analog.spice at code 26, ``signoff sim --schematic
  --at vdd=1.62,1.71,1.98``) then move monotonically from 1.62 to 1.98 V: +1.6 mV at ss_cold,
  +2.6 mV at ss_hot, +0.1 mV at tt, -1.5 mV at ff_hot and -1.3 mV at ff_cold.

DAC tap tree at the slow, low-resistor crossing
-----------------------------------------------

- Seen in the crossings run of the DAC (``benches/crossings.py --block medlar_dac``, schematic):
  at ss transistors with low resistors, 1.62 V and -20 C, an 8-code step settled to a quarter
  code in 387 ns against 60 ns. The review of the changes found the calibration there 2 codes
  (11% of A1) too near the baseline.
- Cause: the taps sit near 0.90 V at that crossing, where neither switch of a transmission gate
  conducts on 1.62 V. The nfet's threshold rises by about 0.2 V with 0.9 V of source-to-body
  voltage, and the pfet needs more than 0.9 V of Vsg at ss and -20 C.
- Attempts, each an edit of the six-level tree in scratch, run at the crossing with the dac
  bench:

  1. nfet_01v8_lvt switches, W = 2 um: 114 ns.
  2. nfet_01v8_lvt switches, W = 4 um: 64 ns.
  3. nfet_01v8_lvt switches, W = 8 um in two fingers: 53 ns at the crossing, but 68.6 ns at
     ss_cold, where the pfets carry the taps at 1.12 V and the wider nfets only add capacitance.

- The final crossings run (``make crossings``, ``doc/crossings.rst``), with the 1.6 um string unit
  and the extracted core, reads 292 ns there. Every other row of the blocks' benches holds at the
  four crossings.
- The tree is left as it was and the crossing stands open in ``signoff/pending``. A decoded tree
  with two switches in series in place of six, or switches whose body follows the tap, are the
  next steps.

Shaper capacitors tied to vss only through the substrate
--------------------------------------------------------

- Seen in the first ``signoff run signoff/medlar_shaper.toml`` (lvs): the three MOS gate
  capacitors reached the rest of vss only through the substrate.
- Cause: the stub from the capacitors' rings to the vss track was painted by hand, so the track
  was never drawn out to it, and only the first ring had a stub. The sink row's ring had the same
  fault, which no check reported because only dummies sit on it.
- Fix: both stubs go through the script's band helper, which extends the track, and the
  capacitors' two vss tracks run through every ring.

Pulse bench with the undrawn blocks listed
------------------------------------------

- Seen in the same run: with the other four blocks listed in ``signoff/medlar_shaper.toml`` as
  cells with ``layout = ""``, one_pe_snr failed as "has no layout yet; met on the schematic".
- Fix: the configuration lists the shaper alone. The pulse bench includes the other blocks
  itself (through ``benches/analog.spice``), and they enter as schematics.

Extracted shaper amplitude below the schematic's
------------------------------------------------

- Seen in ``signoff sim signoff/medlar_shaper.toml pulse --corner tt`` on the circuit with the
  reference leg on its own gate filter: A1 = 26.8 mV on the extracted shaper against 32.0 mV on
  the schematic without wire loads (``--schematic``). The noise fell with the bandwidth (0.449
  against 0.551 mV), so snr_1pe rose from 58.1 to 59.6.
- Cause: the extraction put 370 fF on rt, where 20 fF was estimated, and 541 fF on drain
  against 30 fF. Most of rt's share was coupling to vdd (174 fF) and to drain (74 fF) in the
  input mirror, where XMout's 24 drain strips run beside source strips and gates, and where
  two 0.8 um metal 2 tracks carried rt across the row.
- Attempts: a trunk order that moved rt away from shaped changed A1 by 1% and was dropped. A
  single 0.4 um track for rt across the mirror took rt to 331 fF (151 fF to vdd, 59 fF to drain),
  and A1 rose from 27.25 to 27.62 mV. The same track in metal 3 gave 331 fF too (Magic
  extraction run by hand). What is left comes with the mirror's fingers.
- On the final circuit A1 is 27.6 mV extracted against 31.1 mV on the schematic at tt, and every
  row that was run still holds. Figures taken as a ratio to A1 (dac_step, cal_residual) should
  grow by about the same 11%. Their benches were not run on the extracted shaper. The settling
  after the sensor bias ramp is slower too: ``signoff sim signoff/medlar.toml settle --corner
  tt`` gave 0.65 us with the shaper and the input stage extracted, against 0.41 us on the
  schematics.

Shaper layout
-------------

The shaper is drawn in Magic from the kit's device generators and is 203.0 um by 291.5 um
(59,179 um²). From the bottom up it holds the degeneration strips with R1 and R2, the R_T array,
the sink row, the reference pfets and, at the top, the input mirror. A column on the right of the
bottom row holds C1, the two gate filters and the four MOS gate capacitors. Every net that leaves
its row has a metal 3 trunk on the left edge, and metal 2 tracks join the rows to the trunks.

- Input mirror: XMdiode and XMout as 24 and 12 units of four 25 um fingers, in the order D O D
  twelve times, with a dummy at each end, in one n-well ring. The diode units are tied to the
  gate bar over their drain columns.
- Sink row: one two-finger unit for each 10 uA (XMsink 8, XMrefleg 3, XMsinkd 1), in the order
  R S S S S D R S S S S R with a dummy at each end. The degeneration strips below follow the same
  order, 130.59 um for the diode and the reference leg and 105 um for the sink.
- Reference pfets: XMref and XMreplica as two twelve-finger units each about XMrefdiode, which
  is one twelve-finger unit, with a four-finger dummy at each end. The narrower units are
  raised so that every gate contact lies on one bar.
- R_T array: 37 strips of 72.58 um. Rreplica_a, Rrefa, Rt, Rrefb and Rreplica_b sit in the middle,
  and the 16 units of XRup and the 14 of XRreplica_up alternate on both sides of them. Every unit
  has its mirror image about Rt in the same pull-up, so both pull-ups are centred on Rt.
- R1 (five 127.96 um strips), R2 (two 90.17 um strips) and the two gate filters (six 71.99 um
  strips each) have arrays of their own. Every strip is 2.85 um wide and vertical, and every
  array has a dummy at each end and a substrate ring.
- The schematic states each long resistor as the units drawn. XRreplica_up uses 14 of XRup's
  units (1016 um).
- MOS gate capacitors and C1 are drawn as the schematic gives them, each capacitor in its own
  substrate ring to keep every diffusion near a tap.

The figures below come from ``signoff run signoff/medlar_shaper.toml`` on 2026-12-23 (2 min 9 s
on one core), on the extracted shaper.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
   * - DRC (Magic and the kit's KLayout deck)
     - no error
   * - LVS (netgen)
     - match
   * - Wiring capacitance
     - 2270 fF
   * - one_pe_snr at tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 60.2, 66.4, 61.7, 58.2, 53.7
   * - A1 at tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 27.6, 28.4, 29.5, 25.0, 26.3 mV

With the extracted shaper and the extracted input stage in the channel, and the other blocks as
schematics, ``signoff sim signoff/medlar.toml BENCH --corner tt`` gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at tt
   * - pulse
     - A1 = 27.8 mV, noise 0.456 mV, snr_1pe 61.0, snr_thr 56.8
   * - linearity
     - 1.12% of full scale, standing current 453 uA
   * - loop
     - input_loop_pm 60.7 deg, pm_pad5p 71.9 deg, pm_low_current 60.7 deg
   * - settle
     - 0.60 us
   * - pair
     - 2 pulses from the two events, none unmatched
   * - count
     - 16 pulses from 16 events, none unmatched

The picture ``doc/medlar_shaper_layout.png`` is made by ``doc/layout_png.py`` from the GDS that
``make layout`` writes.

DAC step against the extracted A1
---------------------------------

- Seen in the dac bench with the shaper extracted (``signoff sim signoff/medlar.toml dac`` at the
  five corners): A1 fell by about 11% against the schematic (27.8 mV at tt), because rt and drain
  carry 331 fF and 528 fF of device and wiring capacitance. A1 / LSB fell to 15.2 at tt and 14.0
  at ss, so the margin of 9 codes set the threshold 0.56 to 0.61 A1 under the trip on average.
- Fix: the string's unit strip is 1.6 um instead of 1.96 um (325 Ohm), which gives A1 / LSB of
  17.0 at tt, 15.8 at ss_cold and ss_hot, 17.6 at ff_cold and 18.0 at ff_hot. The calres bench
  without mismatch then read 1.0% at tt, 4.5% at ss_cold and 3.6% at ss_hot (extracted core,
  reltol 1e-3, the windows before the shift below).

Calres windows on a baseline still settling
-------------------------------------------

- Seen in the same calres runs: the baseline check voided ff_cold and ff_hot, whose baseline
  still moved by 2.2% of A1 between 0.5 and 1.2 us after the sensor bias ramp (1.95% at tt). The
  extracted shaper settles more slowly than its schematic (0.60 against 0.41 us at tt in the
  settle bench).
- Fix: every window of the calres bench after the ramp moved 0.5 us later, so the first opens
  1 us after the ramp as in the count bench, and the noise's quiet span with them.

Run time of the channel benches
-------------------------------

- Seen in the count bench at tt: 7.8 min on the schematic, 25.2 min with both drawn blocks
  extracted (``signoff sim``, one thread, a loaded machine). The extracted shaper's unit
  resistors and their capacitance add many short time constants.
- Fix: the benches that decide pulses and codes (count, pair, power, startup, slowramp) run at a
  relative tolerance of 1e-3. The count bench at tt gave the same 16 of 16 and a cal_done time
  1 ns earlier in 11.4 min. The calres bench at tt gave a residual of 1.03% against 1.10% at
  1e-4 in 60% of the time, so calres and supply run at 1e-3 too.
- The CI run of 2026-12-23 (``.ci/run`` on a clean clone of dcb59f6, 8 cores) still took 70
  minutes, against an aim of 30. The slowramp bench stopped at tt and ff_cold in that run with a
  time reversal in the Icarus shim of d_cosim at 1e-3, so it went back to 1e-4.
- Profile of the calres bench at tt (the deck of that CI run, ngspice by hand, one thread, beside
  up to six other runs): 721 s and 32,440 time points. Without the 32 switching inverters it took
  531 s, without the noise 636 s, without both 379 s. Runs with a largest step of 5 and 10 ns
  instead of 2 ns had reached only 11.9 us of 17.3 after 12 minutes and were stopped: the clock
  edges, the noise's corners and the trip set the steps, not the limit. Each Newton iteration cost
  about 7 ms, most of it in the 766 MOSFET instances: Magic's extraction lists every finger of the
  two drawn blocks as its own instance (171 in medlar_rcg, 264 in medlar_shaper), dummies too.
- Fix: the channel benches simulate Magic's extraction with the fingers that share all four nets
  and every size merged into one instance (``m``, and ``mult`` for the kit's mismatch area, so the
  spread of a merged group stays that of its fingers), and dummies whose terminals share one net
  dropped (``layout/merge_fingers.py``, ``make merged``). The medlar_rcg netlist falls from 191 to
  52 instances and medlar_shaper's from 341 to 112, with every capacitor kept. signoff matches
  the merged netlist against the schematic in netgen like its own. The long transient benches
  also use the KLU sparse solver (not the pulse bench, whose .noise KLU breaks). The calres deck
  at tt then took 301 s against 721 s, with the same code (26), A1 (27.495 mV), noise
  (0.4795 mV) and residual (4.897 against 4.894%). KLU alone gave 555 s.
- Checks with both changes (``signoff sim`` on the same cells, the figures of the CI run of
  dcb59f6 in brackets): calres with its 16 mismatch samples 0.11 to 5.61% (new draws, see the
  merge above) in 68 CPU minutes; count at tt 16 of 16 in 345 s (810 s); slowramp at tt, ff_cold
  and ss_hot 7.91 us and 19 to 27 codes in 2.3 minutes a corner; supply at tt 6.34 and 3.79%
  (6.4 and 3.8) and at ss_hot 6.15 and 9.71% (6.2 and 9.7); pair at ff_hot 2 pulses; startup at
  ff_cold 7.99 us and 17 codes; power 2.18 mW.
- The CI run of 2026-12-23 on a clean clone of 3078fd1 (``.ci/run``, 8 cores, empty HOME) took
  1480 s (24.7 minutes) against 70 minutes before, with the same rows met and missed.

Decoupling block layout
-----------------------

The decoupling block is drawn in Magic from the kit's nfet generator as one column of sixteen
rows inside a substrate ring, 169.6 um by 208.6 um (35,379 um²). Each row is one device of
twenty 10 um fingers at L = 8 um, so the schematic now states the block as sixteen devices of
nf = 20 (W = 200) instead of eight of nf = 40. The gate area, the finger count and the value
are unchanged.

- A p-tap bar runs between each pair of rows, so no diffusion is more than 6.5 um from a tap.
- Source, drain and body are all on vss. The stripes of a row go up to one 9.6 um wide metal 2
  bar, which lands on the ring at both ends.
- The gate pads above and below each row are joined by metal 1 bars with a metal 2 bar over each.
- Eight 8 um metal 3 straps cross every row, vss and vdd in turn, and carry the two ports.

Signoff of the block needs a configuration of kind analog, because kind models has no drc or
lvs check (``signoff run signoff/medlar.toml --only drc,lvs`` is refused). No limits file is
locked for the block, so ``signoff/medlar_decap.toml`` states the five corners itself. signoff
refuses a configuration whose only row is a stretch row, so we gave the block a row of its own,
decap_capacitance, at 200 pF or more from a small AC deck at 1 MHz. One lost row of gates takes
about 12.7 pF and falls below it at every corner.

The figures below come from ``signoff run -j 1 signoff/medlar_decap.toml`` on 2026-12-23, on the
block as Magic extracts it for signoff.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
   * - DRC (Magic and the kit's KLayout deck)
     - no error
   * - LVS (netgen)
     - match, 16 devices and 2 ports
   * - Wiring capacitance
     - 4106 fF
   * - decap_capacitance at tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 206.0, 205.6, 204.0, 207.5, 206.2 pF

The schematic gives 201.9 pF at tt in the same deck, so the wiring adds about 2%.

``signoff sim -j 1 signoff/medlar.toml BENCH --corner tt`` gave the figures below with the
block as its schematic, as Magic's netlist of 320 fingers, and as that netlist with its fingers
merged by ``make merged`` (the netlist the channel benches use, next note). The input stage and
the shaper were extracted in every run, and the other blocks were schematics. The merged
figures come from the review of these changes; the edges run time with them was not taken.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Schematic block
     - 320 fingers
     - Merged
   * - edges: edge_over_a1
     - 0.0298
     - 0.0295
     - 0.0293
   * - edges: A1
     - 27.87 mV
     - 27.83 mV
     - 27.84 mV
   * - pulse: snr_1pe
     - 61.06
     - 61.07
     - 61.07
   * - pulse: snr_thr
     - 56.91
     - 56.91
     - 56.91
   * - edges run time
     - 3 min 32 s
     - 5 min 13 s
     - not taken
   * - pulse run time
     - 43 s
     - 64 s
     - 26 s

The picture ``doc/medlar_decap_layout.png`` is made by ``doc/layout_png.py`` from the GDS that
``make layout`` writes.

Run time with the extracted decoupling block
--------------------------------------------

- Seen in the runs above: with Magic's netlist the edges bench at tt took 5 min 13 s against
  3 min 32 s with the schematic block, and the pulse bench 64 s against 43 s.
- Cause: signoff's extraction gives one device per finger, so the block entered every channel
  bench as 320 transistors.
- Fix: the block takes the same route as the other drawn blocks. ``make merged`` merges the
  parallel fingers of signoff's own extraction (``layout/merge_fingers.py``), which keeps all
  4106 fF of wiring, and the cell takes the result through its ``extracted`` key in
  ``signoff/medlar.toml``. Because source, drain and body share vss, only the gate and wiring
  capacitance reach the channel. A first cut wrote a netlist from Magic's merged extraction in
  the layout script, which found only 2638 fF of wiring. The edges bench gave 0.0296 and an A1 of
  27.85 mV with it at tt, within 1% of the figures above.

Threshold drift with temperature
--------------------------------

- Seen in the review of the changes (case C3) and again in a sweep of the analog blocks at code 26
  and 1.8 V (``dc temp -20 85`` in a scratch copy of the supplydc deck, extracted core): shaped
  minus thr rose by 16.5 mV from -20 to 85 C at tt, 17.6 mV at ss and 14.9 mV at ff, about
  0.15 mV/C everywhere.
- Cause: at tt, shaped rose by 73.9 mV, ref by 67.3 mV and the replica by 57.7 mV. The resistors
  rise by 6.2 % over the sweep and every I R level rises with them, but rt rose by 9.4 %. Its net
  current grows by about 1.8 %, because the drain current rises by 3.7 uA while the sink loses
  0.5 uA, and rt reaches both shaped and ref through R1 and R2. The replica copies the reference
  leg only, so it misses that share. The DAC's net current into the replica moved by 9 nA and
  plays no part.
- Attempts, each a change of the scratch shaper at tt, schematic:

  1. The replica's pull-up as long as XRup (16 units): 15.6 mV over the sweep. The pull-up sets
     the supply coupling (about 2.3 mV of the 1.62 to 1.98 V step a unit) and barely the drift.
  2. The sink 1.5 times wider, with 14 kOhm units to keep its current: 13.2 mV. A lower density
     in the sink makes its current rise with temperature, but only a little.
  3. XMreplica longer than XMrefdiode, at the same finger width. In the kit's model a longer
     device's share of the diode current rises with temperature: L = 2.25 gave 7.3 mV, 2.5 gave
     2.4 mV and 3 gave -5.9 mV. The drift also falls by about 0.2 mV for each mV that the width
     raises the replica, so length and width were set together.

- Candidate fix, held back (last note of this group): XMreplica at L = 2.65 and W = 203 um, as
  two sixteen-finger units of 6.345 um, in the schematic and the layout of a working copy. The fingers stay within the same model bin as XMrefdiode's (5 to
  7 um). Fingers of 7.2 um fall in the next bin, which alone moved the drift by about 10 mV, and a
  fix that rests on a bin edge would not hold on silicon.
- With the candidate fix (``signoff sim signoff/medlar.toml tempdc`` in the working copy, a
  bench and row that were not committed with it, extracted core) the drift over the
  sweep is 1.4 mV at tt, 2.6 mV at ss and 1.2 mV at ff. That row, temperature_drift, took the
  largest change over any 10 C step, over A1, with a limit of 0.02: 0.005 at tt, 0.011 at ss_cold, 0.011 at ss_hot,
  0.010 at ff_cold and 0.009 at ff_hot. The shaper before the fix gives 0.048 to 0.059 on the same
  bench (``signoff sim`` on a scratch copy of the earlier cells, schematic), so the row would
  fail without it.
- With it, shaped minus thr at code 26 lies between 8.8 and 12.4 mV over the five corners at 1.62 V,
  against -0.1 to 27.5 mV before, because the cold and hot corners no longer differ by the drift.
- ``signoff run signoff/medlar_shaper.toml`` ended SIGNOFF PASS on its layout, with one_pe_snr
  from 53.5 (ff_hot) to 66.5 (ss_cold), 60.2 at tt.

Supply bench at ff after the replica change
-------------------------------------------

The supply bench (``signoff sim signoff/medlar.toml supply --corner ...``, extracted core) gave no
figure at ff_cold and ff_hot in the CI run of 2026-12-23, because hit was high on the input
pre-ramp after the move to 1.98 V. A rerun on the cells before the replica change gave the same
void, and its return to 1.62 V showed that the calibration itself is not shallow at ff: the trip
depth missed half of A1 by -0.18 mV at ff_cold and -0.13 mV at ff_hot (under 1 % of A1). The miss
is the move itself.

The move can be predicted from operating points at a fixed code (scratch copy of the supplydc
deck). It is the change of shaped minus thr from 1.62 to 1.98 V, less half the rise of A1, less
1.35 mV that the operating points do not see. The 1.35 mV is the same at tt, ss_cold and ss_hot in
the CI run, and the comparator's offset against its supply is the first suspect. Before the
replica change the prediction is -2.8 mV at tt, -1.8 mV at ss_cold, -0.9 mV at ss_hot, -4.2 mV
at ff_cold and -4.5 mV at ff_hot. The spread between ss and ff comes from rt, which follows vdd
through XMout's channel-length modulation by 14 to 16 mV more than ref at ss and 6 to 7 mV more
at ff, because XMout has only 0.41 V of Vsd at ss_hot and 1.62 V.

Attempts on supply_move_up, each counted against the calibration errors at 1.62 V of the first
one's run (+2.84 mV at ss_hot, -0.43 mV at ff_cold, +0.59 mV at ff_hot):

1. The replica change of the previous note, run on the supply bench (ss_hot, ff_cold, ff_hot).
   The move became +0.43, -3.01 and -3.27 mV against a prediction of +0.18, -3.00 and -3.61 mV,
   about 1 mV up at every corner because the longer XMreplica follows vdd less. The table below
   has the rows. ff now gives figures, but ss_hot moved from 6.2 % in the CI run to 10.5 %.
2. A shorter DAC source in the bias tree (operating points only), whose channel-length
   modulation adds to the replica's supply coupling. At L = 2.5 and W = 8.6 (5.1 uA) the
   predicted moves are -2.2, -0.5, -0.2, -3.5 and -4.0 mV at tt, ss_cold, ss_hot, ff_cold and
   ff_hot, every corner 0.3 to 0.5 mV lower and the spread unchanged. At L = 1.5 and W = 6 the
   spread between ss_hot and ff shrinks to 1.1 to 1.7 mV, but every corner moves down with it
   (-2.7 mV at ss_hot, -3.8 and -4.4 mV at ff). That source gave 7.1 uA, and its 2 uA of surplus
   into the replica is part of the effect, so this one is not a design point.
3. Uniform trims (operating points): two more units in the replica's pull-up add 4.6 to 4.7 mV at
   every corner, and a sink degeneration of 10.4 kOhm in place of 12 kOhm narrows the spread
   between ss_hot and ff_hot from 3.6 to 2.8 mV but lowers every corner by about 0.8 mV.
   supply_move_up at ss_hot needs a move of +0.3 mV or less, and at ff_cold -2.0 mV or more, so
   the spread between them must stay under 2.3 mV. It is 3.4 mV after attempt 1, and the best
   uniform trim leaves 12 % at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 at 1.98 V, mV
     - Depth at 1.98 V, mV
     - supply_move_up, %
     - A1 back at 1.62 V, mV
     - Depth back at 1.62 V, mV
     - supply_move_back, %
   * - ss_hot
     - 31.18
     - 18.86
     - 10.48 (missed)
     - 29.21
     - 17.45
     - 9.73
   * - ff_cold
     - 24.56
     - 8.84
     - 14.01 (missed)
     - 23.84
     - 11.49
     - 1.81
   * - ff_hot
     - 25.86
     - 10.25
     - 10.37 (missed)
     - 25.07
     - 13.12
     - 2.35

- supply_move_up stays missed after three attempts, with 14.0 % at ff_cold as the best worst
  figure, where it had none before. Two causes remain and both must be fixed. ss_hot calibrates
  9.7 % deep at 1.62 V, because A1 / LSB is 15.7 there (16.5 at tt, 17.1 to 17.5 at ff, extracted
  core at 1.62 V) and 9 codes sit 4 % deeper than half of A1. rt's supply coupling also differs
  between ss and ff.
- The next steps are a DAC step that follows A1 and a replica that carries a share of a short
  pfet like XMout, so that it copies rt's supply coupling at every corner.

Calibration residual at ss_hot after the replica change
-------------------------------------------------------

- Seen in the calres bench without mismatch (``signoff sim signoff/medlar.toml calres --samples 0
  --corner tt,ss_hot,ff_hot``, extracted core) after the replica change: 4.65 % at tt, 10.87 % at
  ss_hot and 0.13 % at ff_hot. cal_residual_corners is missed at ss_hot (9.57 % in the CI run).
  Every corner sits deep, and ss_hot most, because A1 / LSB is lowest there.
- Attempt: the DAC unit strip at l_unit = 1.48 (312 Ohm, 4 % shorter step). calres at ss_hot
  read 8.59 %, and the supply bench at ss_hot read 8.45 % up and 7.45 % back, but ff_cold went
  back to no figure (hit high on the pre-ramp after the move to 1.98 V). The change was not kept.
- The replica change would leave cal_residual_corners and supply_move_up missed at ss_hot, rows
  that the cells without it meet, so it is held back and the temperature drift stays open in
  ``signoff/pending``. Both changes need the DAC step that follows A1 of the previous note first.

Model pulse above the transistors' at its start
-----------------------------------------------

- Run: the model bench at tt on the schematic (``signoff sim signoff/medlar.toml model --corner tt
  --schematic``). The first model drove the anode with the current of a cell whose cathode is held
  ideally, dV (C_q delta(t) + C_d / tau exp(-t / tau)). Its A1 was 33.0 mV against 31.1 mV on
  transistors (6.1 %, model_a1 allows 5 %). The two pulses agreed from 30 ns on, and the model
  was 2.6 mV deeper at 5 ns.
- Cause: the avalanche takes its charge from the cathode, which reaches its bias through the
  100 Ohm edge contact and 11.5 pF of cathode-substrate capacitance. The cathode dips for about
  7 ns and pulls current back out of the anode through the 255 idle cells.
- Fix: the model's sensor solves the nodal equations of the fired junction, the cathode and the
  idle junctions with the anode held (``model/sensor.py``, ``Array``), and the channel's
  transimpedance comes from the anode with the whole sensor attached. A1 then agrees within
  1.2 to 2.4 % at the five corners on the schematic, and 1.6 % at tt with the drawn blocks
  extracted (the same bench without ``--schematic``).

Model bench runs at the calibrated code
---------------------------------------

- Run: the model bench at the five corners on the schematic. With thr at a fixed code 24, as the
  pulse bench has it, the comparator run at ff_cold gave no edge of hit (thr already over the
  baseline) and the pulse at ss_hot never reached the set level.
- Fix: the bench first steps thr through every code at DC, then runs everything else at the
  code where the calibration leaves thr. After the model's review (M2 in the design review) that
  is 9 codes under the trip code, as the logic has it, with the trip found from the comparator's
  set level, which a first comparator run measures.
- ngspice's notes on gmin stepping went to the same file as the printed values and split one of
  them at ss_cold; the bench now keeps ngspice's messages in a file of their own.

Comparator without hysteresis (planted fault)
---------------------------------------------

The planted fault ``tests/faults/shared_steering.patch`` wires the drain of XMsteer2 in
medlar_comp to fold1 instead of fold2. Both steering switches then sink the hysteresis current
from fold1, so it becomes a fixed offset of the pair, which the calibration takes up, and the
comparator is left with no hysteresis. The count and pair benches carry no noise in their
transients, and under the fault they still met their rows with the drawn blocks (``signoff sim
signoff/medlar.toml count --corner ff_cold,ff_hot``, 16 pulses for 16 events at both, and ``pair
--corner ff_hot``, 2 pulses). In the model the noise at the comparator input crosses the
threshold again on the slow tail of a pulse, and one dark pulse is counted more than once.

The row model_count_ratio catches it. It holds the model's dark counts at the calibrated threshold
to 0.9 to 1.1 times the primary dark avalanches of the record. The runs in the table were made
with a 5 ms record and a ratio over the sensor's 117 kcps (the model before its review); the
record is now 20 ms and the ratio is taken over the avalanches drawn. Note that the model's discriminator compares each 0.49 ns sample with
the measured levels and has no delay of its own. It may count re-crossings that the comparator's
7 to 12 ns delay would merge, so the faulted figure is an upper estimate.

We ran the model bench at the five corners with and without the patch, on the schematic
(``signoff sim signoff/medlar.toml model --schematic``) and with the drawn blocks after ``make
layout merged`` (``signoff sim signoff/medlar.toml model``). The patch was applied to a copy of
the project. The table gives the runs with the drawn blocks. ``signoff run signoff/medlar.toml
--only faults`` then reported shared_steering caught by model_count_ratio (1.335 at ff_hot, two
corners outside), beside the other two planted faults.

.. list-table::
   :header-rows: 1

   * - Corner
     - hysteresis_pe
     - hysteresis_pe, fault
     - count_ratio
     - count_ratio, fault
   * - tt
     - 0.163
     - 0.007
     - 0.991
     - 1.027
   * - ss_cold
     - 0.144
     - 0.025
     - 0.991
     - 0.993
   * - ss_hot
     - 0.172
     - 0.023
     - 0.991
     - 0.991
   * - ff_cold
     - 0.148
     - -0.019
     - 0.991
     - 1.186 (missed)
   * - ff_hot
     - 0.168
     - -0.035
     - 0.991
     - 1.335 (missed)

- On the schematic the healthy count_ratio is also 0.991 at every corner, and under the fault it
  reads 1.050, 1.000, 0.995, 1.327 and 1.458 at tt, ss_cold, ss_hot, ff_cold and ff_hot.
- The two corners that miss are those where the noise at the comparator input is largest against
  A1 (0.019 and 0.021 A1, against 0.016 to 0.018 A1 at the others), and where the measured
  hysteresis under the fault turns slightly negative.
- The calibrated depth does not move under the fault (threshold_pe 0.425 against 0.422 at tt),
  so the extra counts come from the missing hysteresis alone.

Threshold over supply and temperature: a copy of rt's DC path
---------------------------------------------------------------

- Seen in the third review (D1, D2 and D5) and in the two notes above: at a fixed code shaped
  minus thr rose by about 0.15 mV/C at every corner, and a fast part that calibrates at 1.64 V
  on a 1 ms supply ramp lost 2.0 to 2.3 mV of depth (8 and 9 % of A1) by the end of the ramp.
- Cause: shaped is 0.22 rt + 0.78 ref at DC (a least-squares fit over the operating points of
  the five corners, 1.62 to 1.98 V and 30 C either side, residue under 10 uV). rt follows vdd
  through XMout's channel-length modulation and the sink, and rises with temperature through its
  net current; the replica copies the reference leg only, so neither share of rt reaches thr.
- Attempts, each a DAC cell in scratch, judged first by operating points (shaped minus thr at a
  fixed code, 1.62 to 1.98 V and 30 C either side of each corner, extracted core) and then by
  trip runs (a scratch deck of the channel at a fixed code, calibrated by a trip search at
  1.62 V, the comparator's trip on a slow input ramp at each point, extracted core). Before any
  of them the operating points gave 0.138 to 0.184 mV/C and a move of -2.45 to +1.64 mV from
  1.62 to 1.98 V.

  1. A sixth-scale copy of rt's whole DC path (a diode and an output like XMdiode and XMout at
     a sixth of their width, fed 75 uA from ibias, a sink at a sixth, six R_T units) tied
     straight onto the replica. 0.060 to 0.072 mV/C, but the supply move became -2.45 to
     -3.76 mV, and the trip runs at tt read -18.7 % at 1.98 V and 25 C: the replica's pull-up
     already carries rt's share of the supply coupling, so the copy counted it twice.
  2. The DAC's middle tap on its own node, the centre, fed by the copy and joined to the
     replica through two R_T units (about 0.6 replica and 0.4 copy). 0.001 to 0.012 mV/C in
     magnitude at every corner, but a supply move of -4.6 to -6.2 mV, for the same reason.
  3. As 2, with a pull-down of (vdd - Vgs) / 800 kOhm, about 1.3 uA, from the centre, and the
     copy's sink at 22 um: -0.30 to +1.19 mV of supply move and 0.010 mV/C or less.
  4. As 3 with the copy's sink at 21.5 um: +0.7 to +2.2 mV of supply move at the operating
     point, which offsets the comparator's own move of about 1.35 mV (previous notes). The trip
     runs read -1.5 to +6.8 % over 1.62 to 1.98 V and 30 C either side at all five corners,
     nearly all of it deep, at the 1.6 um string unit.

- Fix: attempt 4 in ``cells/medlar_dac.spice`` (baseline copy, supply pull-down and the centre's
  4 pF filter), with the string unit shortened from 1.6 to 1.53 um (317 Ohm) so that the nine
  codes of the logic's margin centre the errors instead of leaving them deep. The copy and the
  pull-down add about 110 uA at tt (the power row rose from 2.18 to 2.38 mW between the CI runs
  of fa3f529 and 461e172); they carry no signal, since they are fed from
  ibias and not from the input stage.
- The rows that hold it, in the CI run of 2026-12-24 on commit 461e172 (extracted core, every
  corner): temperature_residual 1.74 to 6.75 % and supply_residual 4.47 to 5.65 % (threshold
  bench), slow_ramp_residual 1.96 to 5.90 %, supply_move_up 0.16 to 1.91 % and supply_move_back
  0.52 to 5.75 %, cal_residual_corners 2.62 to 7.07 %, ss_hot the worst of most. The same
  threshold bench on the cells before the fix (a scratch clone of fbd49b3's cells with the new
  benches) read temperature_residual 19.1 % at tt and 15.9 % at ff_hot, and supply_residual
  15.8 % at ff_hot; the slowramp bench gave no figure at ff_hot, because hit was already high
  before the slow ramp.
- power at tt rose from 2.18 to 2.38 mW, within the 4.6 mW limit.

Tap 32 left on the replica
--------------------------

- Seen in the dac bench at tt (``signoff sim signoff/medlar.toml dac --corner tt``) after the
  baseline copy: step_max_mv 3.48 and step_min_mv -0.30, so the row dac_step read 0.125 A1
  against 0.1.
- Cause: the string's middle resistors were moved to the new centre node, but the two switches
  of the tree's level 0 that select code 32 still took the replica: code 32 read the replica,
  2.0 mV above the centre.
- Fix: code 32 takes the centre. The dac bench then read 1.574 to 1.598 mV a code (dac_step
  0.058) and settled in 13.5 ns.

DAC tap tree at the crossing: low-Vt switches
---------------------------------------------

- The note "DAC tap tree at the slow, low-resistor crossing" left the step at 292 ns there. With
  the baseline copy, the dac bench at the crossing (``signoff sim benches/crossings.toml dac
  --corner ss_lowrc_cold``) read 397 ns, the taps at 0.855 to 0.938 V.
- Attempts after the three of that note, each the tree of a scratch DAC cell in the 8-code step
  of the dac bench at the crossing (scratch deck of the bench's transient, extracted core):

  4. nfet_01v8 switches with their body on the tap side (an isolated p-well): 280 ns.
  5. nfet_01v8_lvt switches with their body on the tap side: 69 ns, and 52 ns with 0.84 um
     switches at every level; 91 ns with 0.84 and 1.68 um at the upper levels only, whose
     capacitance the weak switches must charge.
  6. nfet_01v8_lvt with the body on the tap side and pfet_01v8_lvt switches (L = 0.35, the
     kit's shortest for that device): 15 ns.
  7. Both switches low-Vt with their bodies on the rails: 26 ns at the crossing, 13 ns at
     ss_cold and 6.7 ns at ff_hot.

- Fix: attempt 7, which needs no isolated well: nfet_01v8_lvt and pfet_01v8_lvt switches at the
  old widths. The dac bench at the crossing reads 29.3 ns, and 9.6 to 21.8 ns at the other three
  crossings (crossings run on commit da237ff, ``doc/crossings.rst``, every row of every block met
  there), and 3.1 to 14.4 ns at the five corners (CI run of 2026-12-24 on commit 461e172).

DAC tap tree on the specified devices
-------------------------------------

- Seen in the fourth review (E1): the tree of the previous note uses 126 pfet_01v8_lvt, which is
  not among the specification's devices, and no test looked for it.
- Analysis at the slow, low-resistor crossing (ss, 1.62 V, -20 C), with a tap at 0.9 V, the gate
  at a rail and 1 mV across the switch (device operating points, ngspice by hand):

  .. list-table::
     :header-rows: 1

     * - Switch
       - Vth, body on its rail
       - Vth, body on the tap
     * - nfet_01v8_lvt, W = 0.64, L = 0.35
       - 0.75 V
       - 0.62 V
     * - pfet_01v8, W = 1.26, L = 0.15
       - 1.02 V
       - 0.90 V
     * - nfet_01v8, W = 0.64, L = 0.15
       - 0.96 V
       -

  The nfet has 0.72 V of gate drive and the pfet 0.9 V, so only body ties bring either switch
  into conduction. The pair of the first two rows reads 51, 93 and 122 kOhm at taps of 0.86,
  0.90 and 0.94 V with its bodies on the rails, and 13, 15 and 17 kOhm with them on the tap,
  against 34, 28 and 24 kOhm for the low-Vt pair it replaces. The lvt nfet conducts best at
  0.35 um, where its roll-off lowers Vth by 0.1 V against 0.15 um. The pfet is best at 0.15 um.
- The price of a body tie is its well. A pfet drawn by the kit's generator with its guard ring
  sits in 2.1 by 3.0 to 3.9 um of n-well (5 to 6 fF to the substrate at 1 V), and an nfet in
  about 2.3 by 2.9 um of isolated p-well (5 to 6 fF to the deep n-well), against 1 to 2 fF of
  the switches' own capacitance on a tree node.
- Attempts, each a scratch DAC cell in a copy of the dac bench's deck with the 64 operating
  points left out (the same transient and settle measure, which gave the bench's 27.25 and
  63.36 ns on two trees), on commit d21a371. The settle times are at the crossing unless a
  corner is named:

  8. nfet_01v8_lvt with the body on vss and pfet_01v8 in an n-well per multiplexer tied to its
     output: 62.2 ns at 1.68 um, 63.4 ns at 0.84 um (``signoff sim benches/crossings.toml dac``
     on the scratch cell).
  9. Wells per switch tied to the tap side. pfet wells only, with the nfet on vss: 58.5 ns at
     0.84 um, 36.6 ns at 1.68 um, 16.6 ns with a 2.5 um nfet, but that one took 42.9 ns at
     ff_hot and 38.5 ns at ss_lowrc_hot. The nfet alone in an isolated p-well, with the pfet on
     vdd: 43.5 ns. Both tied: 25.0 ns at 0.84 um.
  10. As attempt 9 with both tied and the gate areas matched (nfet 0.84 by 0.35 um, pfet 1.68 by
      0.15 um): 10.2 ns at the crossing, but 47.5 ns at tt and 39.9 ns at ff_hot.
  11. As attempt 10 with one well per multiplexer on its output: 28 to 59 ns over tt, ff_hot,
      ss_hot and three crossings.
  12. Every body on the centre, so one n-well and one isolated p-well hold the whole tree:
      1.5 to 14.5 ns with the sizes of attempt 10 (six corners), 2.4 to 11.6 ns with 0.64 and
      1.26 um and 1.8 to 16.9 ns with 0.42 and 0.84 um (all nine corners). With the n-well
      alone and 2.5 um nfets on vss: 3.9 to 37.2 ns (six corners).

- Causes met on the way:

  - The charge of the gate edges cancels on the tree nodes only when the nfet's and the pfet's
    gate areas match. With the nfet's twice the pfet's, a code change kicked thr by 12 to 28
    codes before it settled (attempt 9), and with matched areas by less than 4 codes.
  - After every code change the centre rings at about 30 MHz for some 200 ns, by 0.13 to 0.17
    code with the old tree. A well on a tree node carries its charge with the node, and that
    charge comes from the string, so the ringing grew to 0.22 to 0.33 code with wells on the
    tree nodes. That is most of the quarter-code band, and it set the settle times of attempts 9
    to 11 at tt and at the fast corners, where the switches themselves settle in 5 ns. With the
    loads of attempt 10 on the string taps alone, tt read 3.5 ns; on levels 1 to 5 alone,
    47.1 ns. The ringing is absent when the code does not change.

- Fix: attempt 12 at 0.64 and 1.26 um. Every switch is an nfet_01v8_lvt (0.64 by 0.35 um) and a
  pfet_01v8 (1.26 by 0.15 um), and every body is on the centre, which lies within 32 codes
  (60 mV) of any tap, so the switches see no body effect and no well moves with a code change.
  The pfets share one n-well, and the nfets one p-well isolated by a deep n-well on vdd, both
  wells tied to the centre by their tap rings. The diodes to the wells are forward-biased by
  60 mV at most, and in power-down the wells fall with the string, so the deep n-well junction
  stays reversed. The ports and the complement inverters are unchanged.
- The two wells load the centre and are in the cell as Cwire_nwell (54 fF to vss) and
  Cwire_pwell (90 fF to vdd), estimated for 63 pfet pairs in about 330 um2 of n-well and 63
  nfet pairs in about 240 um2 of p-well, from the kit's junction capacitance per area and
  perimeter at 1 V of reverse bias. The next layout work draws them as two arrays of the kit
  generator's devices without guard rings, each array in its own well with a tap ring.
- Figures on commit 5bc78a1 (schematic DAC, drawn blocks extracted), against commit d21a371:

  .. list-table::
     :header-rows: 1

     * - Corner
       - dac_settle, ns
       - dac_step
       - dac_settle before, ns
     * - tt
       - 3.39
       - 0.0575
       - 14.79
     * - ss_cold
       - 8.45
       - 0.0624
       - 14.21
     * - ss_hot
       - 7.40
       - 0.0622
       - 13.51
     * - ff_cold
       - 2.38
       - 0.0554
       - 4.90
     * - ff_hot
       - 3.22
       - 0.0538
       - 5.39
     * - ss_lowrc_cold
       - 11.59
       - 0.0562
       - 27.25
     * - ss_lowrc_hot
       - 9.81
       - 0.0554
       - 22.73
     * - ff_highrc_cold
       - 6.50
       - 0.0637
       - 9.87
     * - ff_highrc_hot
       - 5.50
       - 0.0635
       - 10.37

  The corners come from ``signoff sim signoff/medlar.toml dac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
  and the crossings from ``signoff sim benches/crossings.toml dac``. dac_step is unchanged to the
  fourth digit.
- Other rows on the same commit (before in brackets, commit d21a371):

  - startup at the five corners: spare_codes 25 to 26 and cal_us 7.90 to 7.99, codes 28 and 29
    as before (25 and 7.90 to 7.91 us at tt and ss_cold).
  - edges: edge_over_a1 0.032 at tt (0.029), 0.041 at ff_cold (0.040) and ff_hot (0.038), the
    worst of the five corners. With the p-well load moved to vss in a scratch cell, tt read
    0.031, so the deep n-well's coupling to vdd is a quarter of the increase.
  - pulse: snr_thr 56.8 at tt (56.7) and 50.5 at ff_hot (49.9).
  - pdown at tt: pd_current 0.236 uA (0.237).
  - ``make crossings`` (``doc/crossings.rst``): every row of every block met at the four
    crossings, in 918 CPU seconds on two cores.
  - The dac bench at tt took 72.7 CPU seconds (69.3 before).

- Steps other than the bench's 24 to 32 were run on the scratch deck at the crossing: 40 to 32
  settled in 15.4 ns (25.6 ns on the old tree), and 31 to 32, where every level switches, in
  54.6 ns (57.4 ns), both set by the centre's ringing rather than by the tree.
- ``tests/test_devices.py`` reads every cell in ``cells/`` and fails on any instance that is not
  one of the specification's devices (with its number of terminals), a subcircuit defined in
  ``cells/``, a kit standard cell, a Cwire_* capacitor, or one of the XSPICE bridges and the
  d_cosim block that join the channel to its logic. ``tests/cases/foreign_device.spice`` holds a
  pfet_01v8_lvt and a res_xhigh_po among allowed devices, and the test requires exactly those two
  lines to be rejected. On the tree of commit d21a371 the check rejects the 126 low-Vt pfets.

Uncalibrated error from a no-mismatch run
-----------------------------------------

- Seen in the third review (D4): calres took the uncalibrated error at a constant code 29, set
  before the DAC unit changed.
- First try: after its own run each mismatch sample switched the mismatch off
  (``alterparam MC_MM_SWITCH = 0``, ``reset``) and calibrated again. Every sample then lost both
  figures (``signoff sim signoff/medlar.toml calres --corner tt --samples 2``): Icarus printed
  "This VVP simulation has already run and can not be reused", and d_cosim came back with no
  inputs or outputs.
- Fix: the bench's post script, ``benches/calres_typical.py``, runs the sample's own deck with
  the mismatch off, the nominal seed and a control section that stops after calibration, once
  for all samples of a corner (a lock and a file in the run root), and prints uncal_pct from
  the run's trip error, its code and its DAC step. The no-mismatch run at tt gave code 28, the
  code of the nominal run, in 87 s.

Uncalibrated error from a fixed code
------------------------------------

- Seen in the fourth review (E2): the calres deck started ``benches/calres_typical.py --start``
  from a ``shell`` line, which forked a detached ngspice run of the deck without mismatch. That
  run wrote its code into a locked file in the run root, and every sample of the corner read it.
  The benches shared a result, and the forked run was a ninth worker on eight cores that
  signoff did not count.
- Fix: the fork, the lock, the shared file and the post script are removed. The deck holds one
  constant, code_typical, the code that this bench calibrates at tt with no mismatch, which is
  what a channel without calibration would be trimmed to. Each run moves its own trip error to
  that code by its own DAC step (uncal_mv = error_mv - (code_typical - code) lsb_mv) and prints
  uncal_pct, so the figure uses the same code for every corner and sample. The row
  calres_typical_code (tt, no mismatch) holds the calibrated code within one code of the
  constant, so the constant cannot go stale again as D4's did.
- ``tests/test_benches.py`` fails on any deck that hands a command to the shell. The calres deck
  of commit d21a371 fails it at its line 47, and ``tests/cases/forking_deck.sp`` is its planted
  case.

Slow ramp bench read no supply
------------------------------

- Seen in the slowramp bench at tt after it was run on past the ramp: every row read "not
  measured", because ``meas ... v(vdd)`` found no vector. The bench's save list names its
  vectors, and v(vdd) was not among them.
- Fix: v(vdd) saved. The three rows then read 7.91 us, 26 codes and 2.3 % at tt.

Run time of CI with the threshold rows
--------------------------------------

- Profile of the spec check in the CI run of 2a71281 (``.ci/run`` on a clean clone, empty HOME,
  8 cores, nothing else running; 1402 s in all, the spec check 1182 s and the planted faults
  193 s). Each run's time is the span from the deck that signoff writes to the last line of its
  log (``run.sp`` and ``run.log``, or the command's own files), on 8 cores shared by up to eight
  runs and the three block configurations:

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Seconds a run
       - CPU seconds
     * - calres
       - 5 corners and 16 samples
       - 144 to 160 at the corners, 144 to 251 for the samples
       - 3540
     * - supply
       - 5
       - 203 to 242
       - 1091
     * - count
       - 5
       - 135 to 173
       - 772
     * - slowramp
       - 5
       - 122 to 145
       - 653
     * - threshold
       - 5
       - 80 to 93
       - 426
     * - pair
       - 5
       - 74 to 87
       - 406
     * - model
       - 5
       - 55 to 72
       - 311
     * - linearity
       - 5
       - 53 to 69
       - 293
     * - dac
       - 5
       - 40 to 46
       - 215
     * - startup
       - 5
       - 33 to 41
       - 183
     * - edges
       - 5
       - 30 to 36
       - 167
     * - flow
       - 1
       - 99
       - 99
     * - settle, power, pulse, rate, loop
       - 21
       - 1 to 60
       - 259

- The calres deck at tt alone (the CI run's deck by hand, one thread, nothing else running):
  143 s and 32,229 time points; 91 s and 19,586 points to the end of calibration at 8.9 us,
  28 s more to 12.4 us, across the sensor bias ramp, and 25 s for the measurement up to the
  trip. The calibration sets the cost: its clock edges, the 32 switching inverters and the
  noise, all of which the figures need.
- Waste found: the samples' post scripts waited for the one no-mismatch calibration, which the
  first of them started only when its own run had ended. Eight samples ended between 00:22:10
  and 00:22:50 and sat idle until 00:24:52, about 1,100 core-seconds. Fix: the calres deck
  starts that calibration beside its own run (``benches/calres_typical.py --start``). In
  ``signoff sim signoff/medlar.toml calres --corner tt --samples 2`` it ended 50 s before the
  first sample, and no post waited.
- The CI run of 2026-12-24 on commit 461e172 (same conditions) took 1394 s, the spec check
  1163 s and the planted faults 206 s: the no-mismatch calibration ended at 00:57:57, a minute
  before the first sample, and no post waited, but the spec check fell by 19 s only, because
  the other benches' runs took the cores that the waiting samples had left idle.
- Cuts of time steps and saved vectors already in the benches: the slowramp bench takes 100 ns
  steps through the 1 ms ramp and stops its clock 130 cycles after reset, the benches save only
  the vectors that they measure, and every long transient stops at its trip. No corner, sample
  or noise source was removed.

Power-down and recalibration
----------------------------

Since commit d65a407 every search takes three votes a bit and pd is caught at once. The
current rule and its timing are in "Three votes on every search" and "Power-down pulses of any
width".

The logic keeps the power-up search of the earlier notes unchanged edge for edge: with pd and
cal_req low, cal_done rises 80 cycles after reset is released. Around it we added two modes, a
power-down on pd and a recalibration on a rising edge of cal_req. The search registers, the vote
logic and the code register are shared by both searches.

.. list-table::
   :header-rows: 1

   * - State
     - Code on the DAC
     - cal_done
     - Left on
   * - SETTLE
     - first park code (23)
     - low
     - 30 cycles at power-up, 4 cycles in a recalibration
   * - VOTE, APPLY, SIGNAL
     - park and trial codes, then the result
     - low, high from SIGNAL
     - the last decision
   * - DONE (calibrated)
     - result, kept
     - high
     - cal_req rising, or pd
   * - SLEEP
     - kept code (0 before the first calibration)
     - low
     - synchronised pd low
   * - WAKE
     - kept code
     - low
     - WAKE_CYCLES cycles (30, 3 us)

pd is asynchronous and passes through a two-flop synchroniser, so the state machine acts on the
third edge after pd rises (the fourth if the first edge sees pd metastable). On that edge it
drops any search, puts the kept code back on the DAC and goes to SLEEP. Nothing in SLEEP needs
the clock, which may stop from the fifth edge. cal_done is also gated by pd itself, outside the
synchroniser, so the hit pin is blanked as soon as pd rises. This gate is the flow's worst setup
path (pd to cal_done under the 10 ns bound of the asynchronous inputs).

Once the synchronised pd is low, the wake count runs. At its end the logic returns to DONE with
cal_done high, or starts a recalibration if a request came during power-down or the wake, or if
power-down had interrupted a recalibration. If no calibration has finished since reset, the
whole power-up calibration runs instead, settle wait included, and a pending request is dropped.
The edges from pd falling to cal_done are 3 + WAKE_CYCLES (33), plus the recalibration (up to
77) or the power-up calibration (80).

A request is the edge where cal_req is sampled high after being sampled low. In DONE that edge
already takes cal_done low and parks the DAC at 23, and it counts as the first of four settle
cycles. The step from the calibrated code (29 at tt) to 23 is six codes, far smaller than the
jump from code 0 that shifted thr in the note on the coarse votes. A request during a search is
ignored, and cal_req held high starts one recalibration only. cal_fault is updated with
cal_done at the end of every search and is kept through power-down.

rst_n low clears every register, the pending request included, and wins over pd and cal_req.
After reset with pd high, the search runs for the two edges that pd takes through the
synchroniser (code 23 on the DAC) and then sleeps until pd falls. We note one limit: with the
clock stopped the logic cannot see pd. If reset is released in such a power-down and the clock
only returns when pd falls, the plain power-up calibration runs without the wake count, and its
30-cycle settle has to cover the wake. That holds while WAKE_CYCLES is 30. With a longer wake
the host must give three clock edges with pd high after reset.

Recalibration votes among dark pulses
-------------------------------------

The bit costs and edge counts below are those of the first rule. The current timing is in
"Three votes on every search", and the current Monte Carlo in "Dark pulses under both vote
rules".

A recalibration runs with the sensor biased, so dark pulses (about 50 ns, 1e6/s) reach the
comparator. A pulse can turn a vote into a hit, never into a miss. Each recalibration bit
therefore takes up to three votes, each re-parked 8 codes under the trial, and reads hit only
if all three read hit. The first miss decides the bit. Bits whose clean answer is a hit can't go
wrong, and a single pulse never decides a bit. A bit costs 4 cycles when its first vote misses
and 12 when it hits, so a recalibration takes 29 to 77 edges from the request edge to
cal_done, at most 7.8 us from cal_req rising at 10 MHz (limit 10 us).

How long a vote is exposed depends on where the trial code sits against the trip:

- Inside the hysteresis band (3 codes under the trip), a pulse that is on at any time between the
  trial step and the sampling edge latches a hit that lasts until the code is parked again. The
  window is the 100 ns from the trial edge to the sampling edge plus a 50 ns pulse already under
  way, 150 ns at most. In the bench's comparator model the trial reaches the comparator 90 ns
  after its edge, which leaves 60 ns.
- Under the band, but within one photoelectron (18 codes) of the trip, the pulse must be on at
  the sampling instant, a 50 ns window.
- Further down, a pulse can't reach the trip. The park code (8 under the trial) lies under the
  band whenever the trial is a miss, so a latch from the park code is always released.

A vote is spoiled with p = 1 - exp(-rate x window), and a miss bit goes wrong with p^3. The
expected count per recalibration is summed over the bits whose clean answer is a miss, averaged
over trips 9 to 62. These average 1.76 bits in the band and 1.20 under it.

.. list-table::
   :header-rows: 1

   * - At 1e6/s
     - Per vote
     - Per bit
     - Per recalibration
   * - In the band, 150 ns (bound)
     - 13.9 %
     - 2.7e-3
     - 4.9e-3
   * - In the band, 60 ns (bench model)
     - 5.8 %
     - 2.0e-4
     - 4.9e-4
   * - Under the band, 50 ns
     - 4.9 %
     - 1.2e-4
     - (in both rows above)

The per-recalibration column adds both kinds of bit. For comparison, the power-up rule (one vote
on bits 5 to 3, a majority of three below) would give 18 % (bound) and 8.9 % (model) wrong
recalibrations. A wrong bit leaves the result on the trial code that was misread, so the code
ends low, by 1 to 3 codes from a bit in the band and by 4 to 18 codes from a bit under it. A low
code puts the threshold further above the baseline, so a wrong recalibration never moves it
towards the noise.

The logic bench checks these numbers with a seeded Monte Carlo of recalibrations against its
comparator model, with Poisson dark pulses of 50 ns (seed 11, trips drawn from 9 to 62). It
prints its figures and fails on none of them. The first row comes from ``bash tests/logic/run``
and the others from the same build with ``vvp -n build/logic/medlar_cal_tb.vvp`` and the mean
gap and run count as plusargs (``+dark_gap_ns=250 +recals=4000`` and ``+dark_gap_ns=100``), all
on commit e7c343b:

.. list-table::
   :header-rows: 1

   * - Rate, runs
     - Votes spoiled in the band
     - Votes spoiled under it
     - Recalibrations on another code
   * - 1e6/s, 1000
     - 106 of 1884 (5.6 %)
     - 72 of 1284 (5.6 %)
     - 0 (0.49 expected)
   * - 4e6/s, 4000
     - 1936 of 8930 (21.7 %, 21.3 expected)
     - 1120 of 6097 (18.4 %, 18.1 expected)
     - 90 (97.9 expected), 64 of them 1 to 3 codes low
   * - 1e7/s, 1000
     - 1204 of 2734 (44.0 %)
     - 921 of 2375 (38.8 %)
     - 201 (237 from the first-order sum)

At 1e6/s the 1000 runs are too few to show a wrong code, so the higher rates check the cube law
with the same windows. No vote further down was spoiled in any run.

Mode pins for the datasheet
---------------------------

The rows below predate commit d65a407. The current figures for pd and cal_req are in "Three
votes on every search" and "Power-down pulses of any width".

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - pd
     - in
     - CMOS, asynchronous
     - high powers the channel down. cal_done falls at once and the code is kept. clk may stop
       from 5 cycles after pd rises until pd falls. cal_done returns 33 cycles after pd falls,
       later if a recalibration is pending or none has finished yet. A search that pd
       interrupts runs again after the wake
   * - cal_req
     - in
     - CMOS, synchronous to clk
     - a rising edge while cal_done is high starts a recalibration. cal_done falls on the next
       clock edge and rises again within 7.8 us at 10 MHz, with a new code and cal_fault. A
       request during power-down or the wake runs after the wake, and one during a search is
       ignored

Checks of the modes
-------------------

- ``bash tests/logic/run`` on commit e7c343b: 501 cases, 0 failures, 0 unknown outputs. Every
  case from before is kept. A reference model of the modes replays the planned search codes and
  is compared with code, cal_done and cal_fault at every edge and at every change of pd and
  rst_n. It covers every order of a pd change, a request and a reset pulse, the first landing in
  each of the five modes, with gaps of 2, 9 and 35 cycles, with the clock running and stopped in
  power-down (180 cases). Further cases time every recalibration (trips 0 to 64), power-down
  with and without a pending request, pd during both searches, requests on the edges around the
  end of the wake, cal_req held high, requests during searches, and dark pulses on a sampling
  edge, inside a vote window in the band and over a park code alone.
- Mutations of the RTL tried by hand showed that the first version of the bench missed four
  faults: a recalibration dropped rather than kept pending when pd interrupted it, a level
  rather than an edge on cal_req, a request lost on the last edge of the wake, and a stale
  request left pending after a power-up search. The cases for pd during a search, cal_req held
  high and the end of the wake were added, and every case now ends with one more power-down
  that must wake straight to cal_done. All four mutations then failed the bench.
- The planted fault ``tests/faults/unclamped_code.patch`` still applies (offset 72 lines) and
  gives 2334 failures in a copy.
- ``make -C rtl lint`` (Verilator -Wall) is clean.
- ``bash flow/run`` on commit e7c343b: setup slack 4.302 ns, hold slack 0.159 ns, 0 route
  violations, 110 s. The worst setup path is pd to cal_done, and the register paths keep
  92 ns of slack.
- ``make rtl`` then ``signoff sim signoff/medlar.toml startup --corner tt`` (drawn blocks as
  extracted, the rest as schematics): cal_us 7.9046 and code 29, as before.

Dark pulses latched at code 0 in the Monte Carlo
------------------------------------------------

- Seen in the first Monte Carlo run (trips drawn from 0 to 63): 19 % of the votes in the band
  read hit, against 5.8 % expected.
- Cause: for trips of 3 and under, the park code is clamped at 0, which lies inside the band, so a
  latched hit is never released and every later vote reads hit. Such trips raise cal_fault and
  give code 0 whatever the votes say.
- Fix: the Monte Carlo draws trips from 9 to 62, where cal_fault stays low. The band then read
  5.6 %.

Three votes on every search
---------------------------

- Seen in the fourth review: reset clears ``recal``, so the search after a reset, or after a
  wake with nothing calibrated, took one vote on each of bits 5 to 3 and a majority of three
  below. A host that resets the chip with the sensor biased, or a brown-out with the off-chip
  bias up, then calibrates among dark pulses, and the note on recalibration votes gives that
  rule 8.9 % (model) to 18 % (bound) wrong codes, 4 to 18 codes low, with cal_fault low.
- Fix (commit d65a407): every search takes the recalibration rule. A bit reads hit only after
  three hits, and its first miss decides it, so a single dark pulse never decides a bit.

To keep the power-up search within its old length, the three votes of a bit overlap. A trial is
set on phases 0, 2 and 4 of the bit. The next edge parks the DAC 8 codes under the trial again,
and on that same edge hit_meta samples the answer to the trial, 100 ns after the trial edge as
before. The answer is read from hit_sync two edges after its sample, on phases 3, 5 and 7. A
miss ends the bit as a 1, a hit goes on to the next vote, and the third hit ends the bit as a 0.
Every trial follows at least one cycle on its park code, as in the earlier searches, so a hit
latched by a pulse inside the hysteresis band is released before the next vote.

A bit costs 4, 6 or 8 cycles, against 4 or 12 for a recalibration bit and 4 (bits 5 to 3) or
12 (bits 2 to 0) at power-up before.

.. list-table::
   :header-rows: 1

   * - Search
     - Edges to cal_done
     - Edges with cal_fault low
     - Longest at 10 MHz
   * - Power-up, from reset release
     - 56 to 80
     - 60 to 76
     - 8.0 us
   * - Recalibration, from the request edge
     - 29 to 53
     - 33 to 49
     - 5.4 us from cal_req rising

The 80-edge searches read every bit as a hit and end on code 0 with cal_fault high. cal_done
still rises at their end. The old power-up search took 80 edges whatever the trip, so no search
is longer than before, and we kept the 30-cycle settle wait. It covers the bias tree, the
baseline and the DAC after power-up (see "Baseline and DAC still settling during the first
votes") and the wake when reset is released in power-down (see "Power-down and recalibration"),
and a shorter wait would cut into both. A longer one isn't needed, because cal_time keeps 2 us
at the longest search.

``make rtl`` then ``signoff sim signoff/medlar.toml startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, with the RTL of commit d65a407 (unchanged up to commit
2cdb14c), the input stage, the shaper and the decoupling block extracted and the other blocks
as schematics. The last row is from the CI run of commit a377d84, with the old rule.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - cal_us (max 10)
     - 6.7046
     - 6.7077
     - 6.7063
     - 6.7859
     - 6.7859
   * - code, trip
     - 29, 38
     - 29, 38
     - 28, 37
     - 29, 38
     - 28, 37
   * - spare_codes (min 4)
     - 25
     - 25
     - 26
     - 25
     - 26
   * - cal_us before
     - 7.905
     - 7.908
     - 7.906
     - 7.986
     - 7.986

Trips 38 and 37 both read three bits as hits, so every corner's search took 68 edges instead of
80. The codes are those of the power-up in the modes bench's results above. The run took 172 s
of wall time and 281 s of CPU (user and sys) with two workers.

Power-down pulses of any width
------------------------------

- Seen in the fourth review: the analog switches act on pd at once, while the logic saw pd only
  through its two-flop synchroniser, and cal_done = done && !pd returned as soon as pd fell. A
  pd pulse narrower than a clock period, or a capture that resolved low, left cal_done high and
  hit enabled through the 2.4 to 2.9 us analog restart.
- Fix (commit d65a407): a capture flop, pd_caught, ahead of the synchroniser. pd sets it
  asynchronously, and it holds until the synchroniser has seen it. cal_done is gated by pd,
  pd_caught and pd_sync, so it falls with pd and stays low until the state machine sleeps,
  after which done itself is low until the end of the wake.

The synchroniser's first flop samples pd or a held capture, and pd_caught is cleared on the
first edge that finds pd low and pd_sync high. The state machine still reads pd_sync alone, so
every state register sees one resolved value. pd_caught goes only into the first synchroniser
flop and the output gate. It can go metastable only when its set is released near an edge with
pd_sync already high (pd falling as its D input). By then pd_sync blanks cal_done, the logic
is asleep or going to sleep, and pd_meta reads the flop a cycle later. When pd falls with
pd_sync still low, D is already 1 and the release can't upset the flop.

- A pulse that falls before pd_sync rises is held until it does. The logic sleeps on the third
  edge after pd rises (the fourth if the first capture edge is metastable), starts the wake two
  edges later and raises cal_done on the 35th edge after pd rose.
- A longer pd behaves as before. The wake starts on the third edge after pd falls and cal_done
  rises on the 33rd.
- A second pulse that ends while pd_sync is high lies inside the sleep, and the wake starts after
  it. One that lasts longer takes the logic back to SLEEP and through a new wake.
- The synthesis front end takes one asynchronous control a flop (read_slang stops with "multiple
  asynchronous loads unsupported" on a flop with both), so pd_caught has no reset and its set is
  pd && rst_n. pd_armed, cleared by reset and set on the first edge, keeps a capture
  left from before reset (or from power-up) out of the synchroniser. A pd pulse during reset, or
  between the release and the first edge, is therefore not caught. It lies inside the 30-cycle
  settle wait of the power-up search, which already has to cover a wake. pd still high at the
  first edge is caught.

In the routed flow (``bash flow/run`` on commit 2cdb14c, whose RTL and flow files are those of
commit d65a407) pd_caught is a sky130_fd_sc_hd__dfstp_1 whose SET_B is a nand2 of pd and rst_n.
The recovery check at SET_B falls under the 10 ns bound of the asynchronous inputs (6.908 ns of
slack, from rst_n, in OpenROAD's report_checks on the final database with the slow library), so
the constraints did not need to change. The slow library (ss, 100 C, 1.60 V) asks SET_B for a pulse of 0.34 ns with a sharp
edge and 4.2 ns with a 2.5 ns edge, and SET_B sees 0.11 ns edges in the routed design. We give
10 ns as the minimum pd pulse. The clock's rule is unchanged. clk may stop from 5 cycles after
pd rises until pd falls and must run at every other time, so a pulse shorter than 5 cycles
needs the clock throughout. With the clock stopped pd_caught holds its set, so a pd that falls
and rises again before the clock returns should still end in one whole wake. We have this from
the RTL only, since no bench case drops pd with the clock stopped.

Dark pulses under both vote rules
---------------------------------

The logic bench's Monte Carlo now gives each run a slot of 100 cycles and draws the trips (seed
11) and the pulse times (seed 23) from separate seeds. Another version of the logic then meets
the same trips and the same pulses at the same times, so we ran the old power-up rule on the
RTL of commit d21a371 with the bench of commit 2cdb14c in a scratch copy. Both were built as
``tests/logic/run`` builds them and run as ``vvp -n medlar_cal_tb.vvp +monte_carlo_only`` with
``+dark_gap_ns=1000``, ``250`` or ``100`` and the run counts as ``+recals`` and ``+resets``. The expected counts take a run as
moved by the first bit whose clean answer is a miss and that reads hit. The bench computes them
from the same trips with the vote windows of the note on recalibration votes (60 ns in the band
and 50 ns under it, 5.82 % and 4.88 % a vote at 1e6/s, 21.3 % and 18.1 % at 4e6/s, 45.1 % and
39.4 % at 1e7/s), for both rules. The first row is from ``bash tests/logic/run`` and the others
from runs of the same commit with the Monte Carlo alone.

.. list-table::
   :header-rows: 1

   * - Rate, runs
     - Search and rule
     - Votes spoiled in the band
     - Votes spoiled under it
     - Runs on another code (expected)
     - 1 to 3 codes low, 4 to 18 low
   * - 1e6/s, 1000
     - recalibration, three votes
     - 103 of 1874 (5.50 %)
     - 65 of 1265 (5.14 %)
     - 0 (0.49)
     - 0, 0
   * - 1e6/s, 1000
     - power-up, three votes
     - 136 of 1907 (7.13 %)
     - 61 of 1261 (4.84 %)
     - 0 (0.49)
     - 0, 0
   * - 1e6/s, 10000
     - recalibration, three votes
     - 1059 of 18702 (5.66 %)
     - 598 of 12717 (4.70 %)
     - 1 (4.89)
     - 0, 1
   * - 1e6/s, 10000
     - power-up, three votes
     - 1082 of 18720 (5.78 %)
     - 644 of 12768 (5.04 %)
     - 5 (4.89)
     - 5, 0
   * - 1e6/s, 10000
     - power-up, old rule
     - 2438 of 43128 (5.65 %)
     - 981 of 20282 (4.84 %)
     - 853 (869.0)
     - 330, 523
   * - 4e6/s, 4000
     - recalibration, three votes
     - 1908 of 8864 (21.5 %)
     - 1114 of 6032 (18.5 %)
     - 90 (96.4)
     - 66, 24
   * - 4e6/s, 4000
     - power-up, three votes
     - 1799 of 8780 (20.5 %)
     - 1076 of 5973 (18.0 %)
     - 73 (96.4)
     - 54, 19
   * - 4e6/s, 4000
     - power-up, old rule
     - 3093 of 14930 (20.7 %)
     - 2527 of 14059 (18.0 %)
     - 1471 (1533.8)
     - 662, 809
   * - 1e7/s, 1000
     - recalibration, three votes
     - 1255 of 2772 (45.3 %)
     - 891 of 2328 (38.3 %)
     - 206 (216.4)
     - 130, 76
   * - 1e7/s, 1000
     - power-up, three votes
     - 1314 of 2852 (46.1 %)
     - 886 of 2324 (38.1 %)
     - 216 (216.4)
     - 153, 63
   * - 1e7/s, 1000
     - power-up, old rule
     - 1130 of 2528 (44.7 %)
     - 2291 of 5741 (39.9 %)
     - 750 (775.9)
     - 257, 493

- At the sensor's 1e6/s the three-vote rule moves about one search in 2000 (4.89 expected in
  10000, 1 and 5 seen), against one in 12 for the old power-up rule (853 of 10000, 8.5 %). The
  old rule's wrong codes are mostly 4 to 18 codes low, because a single vote decides a coarse
  bit. With three votes most of them are 1 to 3 codes low.
- The 7.13 % in the band of the first power-up row is a spread of the draw. The same trips and
  pulses read 5.78 % over 10000 runs.
- No vote further down than one photoelectron was spoiled in any run.
- On the old RTL the bench also reports 26 failures in each Monte Carlo and every run as longer
  than planned. They come from the plans of the three-vote rule, against which the bench checks
  the calibration before the runs and times each run, and they don't enter the counts above.
- CPU time (user and sys, one run at a time on each of two cores): 62.3 s for the 1e6/s runs of
  10000, 29.9 s at 4e6/s and 7.7 s at 1e7/s on the new RTL, 27.5 s, 14.1 s and 4.3 s on the old
  one (100 recalibrations each beside the power-up searches).

Checks of the three-vote search and the pd capture
--------------------------------------------------

- ``bash tests/logic/run`` on commit 2cdb14c: 515 cases, 0 failures, 0 unknown outputs, 9.5 s
  of CPU. Power-up searches take 56 to 80 edges (60 to 76 with cal_fault low) and
  recalibrations 29 to 53.
- New cases. A reset of the calibrated logic among dark pulses, with a 50 ns pulse centred on
  the first sampling edge of every bit, at trips 20, 33, 40, 47 and 58. Each pulse that lifts a
  miss to the trip costs its bit one vote (2, 2, 2, 5 and 3 votes), and every search ends on its
  clean code (cal_done 76, 76, 76, 70 and 70 edges after the release, 72, 72, 72, 60 and 64
  without pulses). A 20 ns pd pulse between two edges, one across an edge, one during a
  recalibration, and two 20 ns pulses 1 to 6 edges apart. Each must reach SLEEP and raise
  cal_done only a whole wake after pd last fell, and the mode reference checks cal_done at every
  edge and every change of pd. cal_done came back 3.14 to 3.44 us after pd last fell, on the
  kept code, and 7.94 us after it in the recalibration case, on the planned code.
- Cases changed with the rule. One wrong vote in each of bits 2 to 0 is now read by the
  three-vote rule (a false hit costs a vote, a false miss decides the bit). The request 50
  cycles into a recalibration at trip 20 moved to 38 cycles, because that recalibration now
  ends after 45 edges.
- Each failure now names its case, and ``+all_failures`` prints every failure and every failed
  case.
- The same bench against the RTL of commit d21a371 in a scratch copy (``vvp -n ...
  +all_failures``, 10.8 s of CPU): 510 of 515 cases fail, with 21010 failures. Most come from
  the search plans, which now follow the three-vote timing. The new cases fail for their own
  reasons. Reset among dark pulses ends on codes 22, 22, 22 and 38 instead of 24, 31, 38 and 49
  at trips 33, 40, 47 and 58, where a pulse on a single vote decides bit 5 or bit 4. At trip 20
  only the timing fails, because bit 5 is a clean hit there and the later pulses sit on the
  three-vote rule's sampling edges, not on the old rule's. Every 20 ns pd case reports that the
  logic never slept, and cal_done came back 40 ns (between two edges, and the pairs of pulses)
  or 90 ns (across an edge) after pd fell.
- Planted faults, each applied with ``patch -p1`` to a clean copy of commit 2cdb14c and run with
  ``bash tests/logic/run``:

  .. list-table::
     :header-rows: 1

     * - Patch
       - Applies
       - Failures
       - Cases failed
     * - ``tests/faults/unclamped_code.patch``
       - with an offset of 80 lines
       - 2369
       - 38 of 515
     * - ``tests/faults/vote_on_any_hit.patch`` (regenerated for the overlapped votes in commit c92383a)
       - as it is
       - 14673
       - 510 of 515
     * - ``tests/faults/pd_capture_without_set.patch`` (new)
       - as it is
       - 356
       - 8 of 515

  The new fault takes the asynchronous set off pd_caught, so a pulse between two edges never
  reaches the state machine and cal_done returns as pd falls. The 20 ns pulse across an edge is
  sampled by that edge and passes, as it should.
- ``make -C rtl lint`` (Verilator -Wall) is clean on commit 2cdb14c.
- ``bash flow/run`` on commit 2cdb14c: setup slack 3.778 ns, hold slack 0.159 ns, 0 route
  violations, 130 s of wall time and 173 s of CPU. The worst setup path is still pd to
  cal_done (4.302 ns of slack on commit e7c343b), now through a nor4b gate, with 4.22 ns of
  arrival against 8.00 ns required at the slow corner. The worst hold path is hit_meta to
  hit_sync, and the register paths keep 92.6 ns of slack.
- The Makefile's RECAL_US is 5.4 (commit 383a1f3). The longest recalibration is 53 edges from
  the request edge, and cal_req rises up to one cycle before that edge, which the earlier 7.8
  for 77 edges also counted. WAKE_US stays 3.3, because a pd high across two edges still gives
  cal_done 33 edges after it falls.
- Not run for this change: the modes bench (recalibration among dark pulses on transistors,
  recal_time and recal_residual), the slowramp bench and the model records.

Modes bench
-----------

The modes bench (``benches/modes.sp``, post script ``benches/modes.py``) takes the channel through
power-down, wake and a recalibration in one run per corner, beside the 32 switching inverters of
the count bench. Its times come from ``benches/events.py`` through the ``.param`` line of the
generated ``benches/modes_events.spice``, and its host pins from ``benches/host_modes.spice``.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Step
   * - 0 to 8.9
     - power-up calibration, sensor bias ramp from 9.5 us
   * - 12.1 to 13.5
     - active power over ten clock periods, level of shaped minus thr, A1 from a 1-photoelectron event at 13.2 us
   * - 14.03 to 64.03
     - pd high, clock stopped after its rising edge at 14.5 us and restarted at 63.9 us
   * - 48.03 to 62.03
     - power-down current
   * - 64.03 to 69.03
     - wake
   * - 69.03 to 73.5
     - 16 events of 1 to 3 photoelectrons for wake_count
   * - 75.03 to 86.03
     - dark pulses of one cell at 1e6/s (seeded, 8 pulses), cal_req rising at 76.025 us
   * - 87.7 to the trip
     - A1 event, then the calres slow input ramp for recal_residual

We measure the channel's own supply current through a 0 V source at its vdd pin, so the logic
load beside it is left out, as in the power bench. The wake is judged on the mean of shaped minus
thr over one clock period, centred on each point, against the same mean over six periods before
power-down. The clock-edge spikes on the raw level reach about 1 mV, close to the band of 0.05 A1
(1.4 mV at tt), and would otherwise decide the figure. A code that differs anywhere from pd rising
to the first event leaves no wake figure. The hit edges for wake_count are matched from pd rising
until the dark pulses start, so a hit at power-down entry or at the wake counts as stray. The
residual follows calres without its noise, so the noise void rule does not apply here.
duty_power takes the active power for the wake and the 200 us measurement, and the power-down
current for the rest of each 10 ms.

Results
~~~~~~~

``signoff sim signoff/medlar.toml modes --corner CORNER`` on commit 3ea6024 (helper A's
power-down and helper B's modes merged), with the input stage, the shaper and the decoupling
block extracted and the other blocks as schematics, one corner a run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - wake_us (max 5)
     - 2.55
     - 2.72
     - 2.74
     - 2.27
     - 2.41
   * - pulses, unmatched
     - 16, 0
     - 16, 0
     - 16, 0
     - 16, 0
     - 16, 0
   * - recal_us (max 10)
     - 5.78
     - 5.78
     - 5.38
     - 5.78
     - 5.38
   * - residual_pct (max 10)
     - 3.90
     - 5.05
     - 5.72
     - 4.01
     - 4.01
   * - duty_power_uw
     - 48.5
     - 42.0
     - 43.1
     - 54.1
     - 56.1
   * - active_mw
     - 2.384
     - 2.062
     - 2.116
     - 2.664
     - 2.722
   * - pd_current_ua (pd_early_ua)
     - 0.135 (0.221)
     - 0.114 (0.189)
     - 0.159 (0.259)
     - 0.122 (0.199)
     - 0.503 (0.604)
   * - A1 before power-down (mV)
     - 27.6
     - 28.5
     - 29.5
     - 24.6
     - 26.0
   * - code at power-up, after recalibration
     - 29, 29
     - 29, 29
     - 28, 28
     - 29, 29
     - 28, 28
   * - CPU seconds
     - 373
     - 363
     - 415
     - 458
     - 462

Every row is met at every corner, and the recalibration among the dark pulses returned the
power-up code at every corner. The CPU times are from runs made two or three at a time beside
other runs on the 8-core machine.

Maximum step of the modes bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice keeps one maximum step for a run, and the logic's co-simulation can't run a second
transient in the same session, so the step can't change between segments. Where the clock
runs, its edges and the truncation error keep the steps near 0.8 ns on average, and the runs at
2, 10 and 20 ns took the same number of points there within 13 %. Only the 50 us of power-down with the clock
stopped follow the maximum step (24,654 points at 2 ns, 2,471 at 20 ns), so the bench uses 20 ns.

- Comparison at tt on commit 3ea6024 (``signoff sim signoff/medlar.toml modes --corner tt``, the
  deck's maximum step set to 2 ns in a scratch clone): wake_us 2.552 against 2.5505, 16 pulses
  and 0 unmatched in both, recal_us 5.7792 against 5.7792, residual_pct 3.91 against 3.90,
  duty_power_uw 48.523 against 48.523, pd_current_ua 0.1345 in both. CPU time 426 s against 373 s.
- First try at the step: breakpoints every nanosecond through each A1 event (two pulse sources
  in series) with the 20 ns step, because A1 read 27.79 mV at 2 ns and 27.51 mV at 10 ns on
  commit 4e501fe. A1 did not move (27.588 mV with and without them), and the time points near the
  peak were already under 1 ns apart. The spread is in the sampled minimum of a pulse that
  carries the clock-edge ripple, and it moved the residual by 0.23 % of A1 at most. The extra
  sources were removed.

Modes bench before the modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen on commit 2bb727b, before the logic and the circuit had their modes: the deck echoed
  ``recal_us = failed`` ("no recalibration after the request"), and signoff voided every row of
  the run, as it must. The rest read 16 pulses, 0 unmatched, wake_us 0 and a residual of 3.77 %
  at tt, with 1324 uA in "power-down".
- With the logic's modes alone (commit adb71f1), tt gave recal_us 5.78 and a residual of 3.47 %.

Power-down current still falling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen at tt on the first run with the analog power-down: the supply current averaged 0.221 uA
  from 20 to 34 us after pd rose and 0.135 uA from 34 to 48 us, so it was still falling. The
  bench first gave the mean of the two spans.
- Fix: pd_current_ua is the later span alone, and pd_early_ua is printed beside it to show the
  drift. The figure is then an upper bound of the settled current, and it enters only
  duty_power, where 1 uA is worth 1.8 uW against about 48 uW of the 2 % active share.

Power-down
----------

With pd high every analog block is switched off, the code stays in the logic, and the host's
20 uA reference current holds the sensor near its bias. The switches sit in the bias tree, which
owns the ibias pin, and are driven by pd_core and by pd_b from a kit inverter in the channel.

- The reference diode stays on the pin. Every other mirror gate, and the DAC's baseline copy,
  takes the line nbias behind a transmission gate. In power-down the line is pulled to vss,
  pbias to vdd, the cascode bias resistor is cut, and the outputs into diode loads (i_amp,
  i_comp, i_sink) are clamped.
- A 0.35 um pfet header gives the rail vdd_up for the resistive pull-ups of the shaper's
  reference and replica and for the DAC's supply pull-down. It is under 0.2 kOhm against the
  118 kOhm of the shortest pull-up.
- The pin current leaves through XRhold (res_high_po, 0.35 by 10.8 um), and a switch joins the
  anode to it. A clamp holds M1's gate at vss, so M1 sees a negative Vgs against the held anode.
- The comparator's gb is pulled to vdd, so out is low and no output gate floats.

What draws current in power-down is the clock input's switching (0.15 to 0.32 uA at 10 MHz
over the corners) and leakage, which is largest in the comparator's minimum-length output stage
(95 nA at ff_hot, from an operating point of the blocks in power-down). The anode sits at the
hold level plus the dark current's share, 0.05 to 0.065 V under its active level, and a
10-photoelectron flash adds about 0.21 V, which decays with XRhold and the sensor capacitance
(about 0.7 us).

The pdown bench (``benches/pdown.sp``) powers the channel up with rst_n held low, raises the
sensor bias from 2 to 4 us, sets pd at 6 us and keeps it for 100 us, with seeded dark counts at
1e6/s and a flash at 90 us. pd_current is the mean supply current from 10 to 20 us with the clock
running. The clock then stops to save time steps, and the static current is printed from 30 to
85 us. A maximum step of 5 ns in place of 20 ns gave 0.18402 against 0.18446 uA and the same
anode maximum, so the bench uses 20 ns.

Runs of ``signoff sim signoff/medlar.toml pdown --corner C`` on commit b583711, drawn blocks
extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_current (uA)
     - Clock stopped (uA)
     - pd_anode (V)
     - Anode held (V)
     - Anode active (V)
   * - tt
     - 0.184
     - 0.011
     - 0.459
     - 0.250
     - 0.308
   * - ss_cold
     - 0.157
     - 0.009
     - 0.483
     - 0.270
     - 0.320
   * - ss_hot
     - 0.175
     - 0.013
     - 0.496
     - 0.284
     - 0.344
   * - ff_cold
     - 0.234
     - 0.010
     - 0.421
     - 0.217
     - 0.274
   * - ff_hot
     - 0.431
     - 0.111
     - 0.433
     - 0.228
     - 0.293

The wake testbench (``benches/blocks/wake_tb.sp``) runs the blocks through
``benches/analog.spice`` at code 35. It takes A1 from a photoelectron before power-down, holds pd
for 20 us and gives the time from pd falling until shaped minus thr stays within 0.05 A1 of its
level before power-down. It was run with ``signoff sim`` at each corner through a scratch
configuration that lists the deck and the drawn blocks' extracted netlists (commit 92c4b3b):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake (us)
     - A1 (mV)
   * - tt
     - 2.66
     - 27.6
   * - ss_cold
     - 2.86
     - 28.3
   * - ss_hot
     - 2.83
     - 29.3
   * - ff_cold
     - 2.40
     - 25.0
   * - ff_hot
     - 2.49
     - 26.2

With pd held for 100 us (``--at tdown=100u``) the wake was 2.83 us at ss_hot and 2.49 us at
ff_hot, as after 20 us, because the clamps leave every bias node at a fixed level early in
power-down. The logic's blanking after the wake must cover 2.9 us, so 29 cycles of the 10 MHz
clock or more.

Active mode at tt against main (2bb727b), both from ``signoff sim signoff/medlar.toml BENCH
--corner tt`` with the drawn blocks extracted, this branch on commit 92c4b3b:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - main
     - Power-down branch
   * - pulse
     - one_pe_snr, snr_thr
     - 61.260, 56.765
     - 61.117, 56.723
   * - power
     - power_mw
     - 2.3835
     - 2.3835
   * - startup
     - cal_us, code
     - 7.9046, 29
     - 7.9048, 29
   * - dac
     - step_over_a1, settle_ns
     - 0.05753, 13.50
     - 0.05753, 14.79
   * - threshold
     - supply_residual_pct, temperature_residual_pct
     - 5.551, 5.853
     - 5.731, 5.971
   * - loop
     - pm_pad5p, pm_low_current
     - 71.839, 60.648
     - 71.832, 60.640

The output noise rose by 0.2% (0.45349 to 0.45447 mV), and the residuals moved by 0.12 to 0.18
points of A1. The header's resistance in series with the pull-ups and the switches' leakage
at the bias outputs are the likely causes, but we have not separated them.
``signoff run signoff/medlar_shaper.toml`` on the redrawn shaper (commit 92c4b3b) ends SIGNOFF
PASS, with one_pe_snr from 53.76 (ff_hot) to 65.66 (ss_cold) on the extracted block.

Supply current in power-down at ff_hot
--------------------------------------

- Seen in the first pdown runs (``--schematic``, working tree before commit ecfac39, with the
  current averaged from 20 to 40 us and the clock stopped at 40 us): 2.066 uA at ff_hot
  against 2 uA, of which 1.62 uA stayed once the clock had stopped. ss_cold gave 0.309 uA, and
  tt 0.200 uA from 50 to 85 us with the clock running throughout.
- Cause: an operating point of the blocks in power-down at ff_hot showed 1.43 uA through the
  vdd_up header, a pfet of W = 40 and L = 0.15 um that sees the full supply when off.
- Fix: the header is L = 0.35 um and W = 80 um. At ff_hot it leaks 0.02 nA and is 0.15 kOhm
  on (0.22 kOhm at ss_cold). On commit 86a0381 the pdown bench gave 0.671 uA at ff_hot with the
  window from 20 to 40 us.

Current tail after entry
------------------------

- Seen on commit 8977732 once the current window was moved to 10 to 20 us: 1.093 uA at tt,
  0.969 uA at ss_cold and 1.028 uA at ff_cold, against 0.38 uA at tt from 20 to 40 us.
- Cause: the current fell as 1/t after entry. Each diode-connected device whose feed had been
  cut charged or drained its own gate in subthreshold, and its mirror multiplied that current.
  XMamp_tail mirrors i_amp 20 times. Pulling M1's drain to vdd changed nothing (0.769 against
  0.781 uA from 16 to 17 us, in the tt run's deck of commit 8977732 run by hand to 30 us).
- Fix: i_amp is pulled to vdd and i_comp and i_sink to vss in power-down (commit a937769). The
  same deck gave 0.184 uA from 10 to 20 us and 0.026 uA once the clock had stopped.

Anode level for the flash
-------------------------

- Seen in the first pdown runs (``--schematic``, XRhold of l = 12 um): 0.513 V at ss_cold,
  with the wake testbench holding 0.287 V at ss_hot, against an aim of 0.5 V.
- Cause: the flash adds about 0.21 V, and the high resistor corners put the hold level near
  0.30 V.
- Fix: XRhold of l = 10.8 um. The worst corner is now ss_hot at 0.496 V, with the held level
  0.05 to 0.065 V under the active anode at every corner.

Planted fault
-------------

A first planted fault, ``no_anode_hold.patch``, left out the switch from the anode to XRhold.
Applied to a copy of the clone, the pdown bench at tt gave pd_anode 1.715 V on commit c8524d5 and
again on commit 92c4b3b (the anode drifts up to 0.81 V on the dark current alone), so
spec:pd_anode failed. It was dropped from CI after the CI run of e57e0e2 (see the note on the CI
run time of the modes below) and the patch removed: the fault reran the pdown bench, about 200 s,
at five corners two at a time, and held the faults phase for 11 minutes. The anode hold is still
held by the pd_anode row itself. The planted fault for the modes is now
``tests/faults/vote_on_any_hit.patch``, a recalibration vote that ends its bit at the first hit
rather than the first miss, so that one dark pulse decides a bit. The logic bench catches it in
seconds: 4275 failures of 501 cases on a copy of commit 5b64cf2, among them the dark-pulse cases.

Run time of the pdown bench
---------------------------

- Seen on commit f217540 (``signoff sim signoff/medlar.toml pdown``, three corners at once, drawn
  blocks extracted): 415 s at tt and 504 to 506 s at ss_hot and ff_hot. The bench was then also
  the target of the planted fault no_anode_hold, which reran it at every corner in CI.
- Cause: the clock ran for 200 cycles, from power-up to 20 us, although reset is held. Each cycle
  costs about 1.6 s of run time in the edges of the kit buffers and the logic's bridges. With the
  clock stopped at pd's entry the run took 189 s at tt, and without the dark counts 57 s. A 100 ns
  largest step instead of 20 ns saved nothing (204 s).
- Fix: the clock runs only for the 20 cycles of the current window, 10 to 12 us (4 us after pd
  rises), so pd_current still holds the clock buffer's switching. pd_current at tt reads 0.237 uA
  against 0.184 uA over 10 to 20 us before, because the window sits earlier on the current's
  tail after entry; pd_anode is unchanged (0.4592 V at tt, 0.4961 V at ss_hot, 0.4332 V at ff_hot).
  The runs took 197 to 253 s with eight runs on the machine.

Power-down without the reference current
----------------------------------------

- Seen in the fourth review (finding E3): in power-down the host's 20 uA kept flowing into ibias
  and out through XShold_pin and XRhold, which held the anode. pd_current read the supply alone,
  so the channel took about 20 uA from the system against the 2 uA limit, and duty_power left
  out about 36 uW. A wearable host sleeps its reference generator with the channel, and no bench
  ran that case.
- Cause: the anode hold was built on the reference current, and the benches measured only vdd.

Benches
~~~~~~~

The fixture's Iref is now a PWL that stops at ref_stop and returns at ref_start with 10 ns edges,
through Rref and Cref as before. The defaults (1 s and 2 s) never stop it, so the other benches
keep their reference: the pulse bench at tt read one_pe_snr 61.117, snr_thr 56.723 and A1
27.776 mV on commit d21a371 and on commit 1370ac1, which has the new fixture and the old circuit.
A 0 V source, Vibias, sits between the host's network and the pin.

- The pdown bench stops the reference 1 us after pd rises. ``--at ref_stop=1`` leaves it on.
- The modes bench stops it 1 us after pd rises and restarts it as pd falls, so wake_time counts
  from the restart.
- pd_current is the current into vdd plus the current into ibias. While the pin discharges, a few
  nA leave it into the host's 10 MOhm. That current is not taken by the channel, so it is not
  counted.
- duty_power counts the reference pin at the supply voltage, because the host's generator runs
  from the supply: 20 uA on top of the active power, and both pins in the power-down share.
- The wake testbench (``benches/blocks/wake_tb.sp``) stops and restarts the reference with pd.

Attempts
~~~~~~~~

1. The old circuit with the reference stopped (commit 1370ac1, ``signoff sim
   signoff/medlar.toml pdown --corner tt``, drawn blocks extracted): pd_current 0.242 uA, the
   anode held at 0.018 V, so XRhold alone (11.5 kOhm) sinks the dark current at a few tens of mV.
   The highest anode level was 0.309 V, its active level at entry, and the flash stayed under
   it. The fourth review ran the modes bench on this circuit with the reference stopped and woke in
   2.75 us at tt and 2.95 us at ss_cold. Every row is met, but the sensor sees 0.29 V (about 5%)
   more excess bias for the whole power-down, the input stage must lift 18 pC onto the anode at
   each wake, and a host that leaves its reference on still holds the anode through XRhold at
   0.23 V. We did not keep it.
2. Sizing of a clamp that conducts only as the anode rises. The sensor model with the pdown
   photon schedule and one hold element at the anode, no channel, was run by hand in ngspice at
   the five corners (scratch decks, not in the project):

   .. list-table::
      :header-rows: 1

      * - Hold element
        - Held level (V)
        - Highest level (V)
      * - XRhold alone, 11.5 kOhm
        - 0.016 to 0.021
        - 0.233 to 0.250
      * - nfet_01v8_lvt diode, W = 20, L = 1
        - 0.35 to 0.47
        - 0.53 to 0.64
      * - nfet_01v8_lvt diode, W = 100, L = 1
        - 0.28 to 0.42
        - 0.45 to 0.57
      * - nfet_01v8_lvt diode, W = 400, L = 0.5
        - 0.21 to 0.38
        - 0.38 to 0.52
      * - nfet_01v8_lvt diode, W = 1000, L = 0.5
        - 0.17 to 0.36
        - 0.34 to 0.49
      * - 100 kOhm beside the W = 100, L = 1 diode
        - 0.13 to 0.16
        - 0.37 to 0.41

   The diode's level falls with temperature and rises by its subthreshold slope for each decade
   of dark current, so ss_cold is the high corner. We took W/L = 2000, which keeps the flash at
   ss_cold 0.1 V under the 0.6 V limit. A level from a sub-microamp divider was not tried,
   because its source resistance of hundreds of kOhm would move it by tenths of a volt with the
   1.4 uA of dark current.
3. Taken (commit 30ac73c): XMhold, a diode-connected nfet_01v8_lvt of W = 1000 um and L = 0.5 um
   (50 fingers), is joined to the anode through XShold_anode in power-down. XShold_pin and XRhold
   are gone, so the pin keeps only XMref. Nothing flows from either pin to hold the anode, and the
   held level lies between 0.13 V under and 0.03 V over the active level, so the excess bias
   stays within about 2% of its 6 V.

Runs of ``signoff sim signoff/medlar.toml pdown --corner tt`` and ``--corner
ss_cold,ss_hot,ff_cold,ff_hot -j 2`` on commit 80c3e13, drawn blocks extracted, reference stopped:

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_current (uA)
     - Clock stopped (uA)
     - pd_anode (V)
     - Anode held (V)
     - Anode active (V)
   * - tt
     - 0.237
     - 0.011
     - 0.427
     - 0.270
     - 0.308
   * - ss_cold
     - 0.208
     - 0.009
     - 0.505
     - 0.351
     - 0.320
   * - ss_hot
     - 0.234
     - 0.013
     - 0.389
     - 0.216
     - 0.344
   * - ff_cold
     - 0.285
     - 0.010
     - 0.448
     - 0.306
     - 0.274
   * - ff_hot
     - 0.493
     - 0.111
     - 0.339
     - 0.170
     - 0.293

The pin gave 4 to 13 nA to the host's resistor in the current window and under 1.1 nA once the
clock had stopped (pin at 18 to 30 mV). The pin takes no current in power-down.

Runs of ``signoff sim signoff/medlar.toml modes --corner tt --at max_step=100n`` on commit 80c3e13
(the default of commit 617a14e) and ``--corner ss_cold,ss_hot,ff_cold,ff_hot -j 2`` on commit
5fb8119, drawn blocks extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - wake_us (max 5)
     - 2.71
     - 2.90
     - 2.88
     - 2.43
     - 2.53
   * - pulses, unmatched
     - 16, 0
     - 16, 0
     - 16, 0
     - 16, 0
     - 16, 0
   * - recal_us (max 10)
     - 5.78
     - 5.78
     - 5.38
     - 5.78
     - 5.38
   * - residual_pct (max 10)
     - 3.88
     - 5.28
     - 5.67
     - 3.98
     - 4.15
   * - duty_power_uw
     - 49.1
     - 42.5
     - 43.6
     - 54.8
     - 56.7
   * - active_mw, reference_ua
     - 2.384, 19.93
     - 2.062, 19.92
     - 2.116, 19.93
     - 2.664, 19.93
     - 2.722, 19.93
   * - pd_current_ua (pd_early_ua)
     - 0.014 (0.020)
     - 0.010 (0.017)
     - 0.022 (0.029)
     - 0.013 (0.020)
     - 0.375 (0.383)

The modes bench has no dark counts in power-down, so the anode sits where the tail left it at
entry, a few tens of mV, and every wake starts from the lowest hold. The wake at tt rose from
2.687 us (commit d21a371, reference on) to 2.708 us. The reference adds 36 uW to the active share,
0.7 uW of duty_power. In active mode the off XShold_anode leaks 40 pA from the anode at ff_hot,
as before, and XShold_pin's 90 pA from the pin is gone (operating points of the switch and the
diode by hand, scratch deck). At tt on commit 5fb8119 against commit d21a371, the pulse bench read
one_pe_snr 61.123 against 61.117 and snr_thr 56.729 against 56.723, the loop bench 71.832 and
60.640 deg in both, and the power bench 2.3835 mW in both. The model bench read model_a1 1.737%
against 1.820%, from a transistor A1 of 27.510 against 27.533 mV, and a comparator delay of
8.72 against 8.59 ns, with model_peaks and model_count_ratio equal. The new fixture alone (commit
1370ac1) left every model figure equal, so these shifts come from the hold path. Both are small
against the spread of a sampled peak with the time step (A1 moved by 1% between 2 and 10 ns in
the modes bench, and the steps near a peak are about 0.7 ns).

The wake testbench, run with ``signoff sim`` through a scratch configuration that lists the deck
and the drawn blocks' extracted netlists (commit 5fb8119), woke in 2.68 us at tt, 2.87 us at
ss_cold, 2.84 us at ss_hot, 2.40 us at ff_cold and 2.50 us at ff_hot after 20 us of power-down,
against 2.40 to 2.86 us with the reference on (commit 92c4b3b). Without dark counts its anode
sat within 0.5 mV of 0 V at the end of power-down.

A host that leaves its reference on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/medlar.toml pdown --corner tt,ss_cold,ff_hot -j 1 --at ref_stop=1`` on
commit 5fb8119: the pin stays at 0.728 V at tt, 0.758 V at ss_cold and 0.695 V at ff_hot, and
19.93 uA flow into it (the rest goes to the host's 10 MOhm). The only path from the pin is XMref to
vss, as in operation. The anode is held as with the reference stopped (0.2703 V at tt, highest
0.4273 V), and pd_current reads 20.16 uA at tt and 20.43 uA at ff_hot, which misses the row, as it
must.

Run time of the power-down benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One tt run alone, CPU seconds (user and sys) from ``time``:

.. list-table::
   :header-rows: 1

   * - Bench
     - d21a371
     - After
   * - pdown
     - 212
     - 205 (80c3e13)
   * - modes
     - 413
     - 412 (80c3e13 at 100 ns), 419 at 20 ns

Almost none of the time is where nothing moves. The pdown run at tt takes 32,526 time points.
The 80 dark counts from 12 to 89 us hold 21,589 of them, about 200 within 10 ns of each
avalanche, whose 1 Ohm switches and 1 kOhm diode branch need sub-nanosecond steps. The 20 clock
cycles of the current window hold 4,640. The modes run takes 53,090 points, 1,100 to 1,300 a
microsecond wherever the clock runs, because the steps grow only by about 10% a step for 50 ns
after each edge. The 50 us of power-down take about 2,500 points.

- The modes bench's largest step is now 100 ns, which only the power-down span follows: 412
  against 419 CPU-s, with every figure equal except residual_pct, 3.882 against 3.893 (tt,
  commit 80c3e13 with and without ``--at max_step=100n``).
- ``set xtrtol=7`` in the control block restores ngspice's trtol of 7, which it drops to 1 when
  the deck holds XSPICE devices. In scratch copies of the tt decks of commit d21a371 the pdown
  run took 86 s against 175 s, with pd_anode within 0.1 mV and pd_current 0.2549 against
  0.2375 uA (+7%, 0.2449 uA with xtrtol=3). The modes run took 174 s against 410 s, but A1 fell
  from 27.64 to 27.34 mV (the coarser steps miss the peak at 12 ns), residual_pct moved from 3.91
  to 3.45, and the log held 13 lines "Error: time reversal ... in Icarus Shim VPI", because the
  logic cannot step back when ngspice rejects a step. A breakpoint grid of 0.5 ns through both A1
  peaks left the time reversals. A 0.1 ns grid over 5 ns after each edge of the pdown current
  window brought pd_current back to 0.2356 uA but took 11,081 points to 13 us against 7,124 at
  trtol 1. Not kept.
- Firing the dark counts of the pdown bench in 14 reused cells (each idle for 2 us or more
  between firings) in place of 108 instances left 32,365 points and no gain in time. Not kept.

The pdown bench is bound by its dark counts and the modes bench by its clocked spans. Both are
the rows' physics, so the CPU time of CI is not helped here beyond the 7 s above.

CI run time with the modes
--------------------------

- Seen in the CI run of e57e0e2 (``.ci/run`` on a clean clone, empty HOME, 8 cores): 2751 s in
  all, over the 30 minutes that the issue asks for. The spec check took about 2090 s and the
  planted faults about 11 minutes. signoff started the modes and pdown benches last, so two modes
  runs of about 470 s each ran alone at the end, and the fault no_anode_hold reran the pdown
  bench (about 200 s) at five corners, two at a time.
- First attempt (before that run): the pdown bench's clock ran for 200 cycles; it now runs for the
  20 cycles of its current window (the note on the pdown bench's run time, 415 s to about 200 s).
- Second and third attempts (commit 42fae63): the modes benches are listed first in
  ``signoff/medlar.toml``, and the planted fault for the modes is now the recalibration vote
  caught by the logic bench in seconds, in place of the anode-hold fault (see the power-down's
  planted fault note).
- The CI run of a377d84 after them took 2384 s (39.7 minutes): the spec check 2043 s and the
  faults 300 s, every row met and SIGNOFF PASS on all four configurations. The runs of the spec
  check add up to 16,433 s over a span of 2025 s, so the eight cores were busy to the end and the
  check is bound by the work itself. The largest shares are calres 5354 s (206 to 508 s a run),
  modes 2716 s (494 to 598 s), supply 1608 s, pdown 1317 s, count 1233 s and slowramp 987 s.
- Cause, as far as we know: the modes and pdown benches add about 4000 CPU seconds, and every
  channel bench runs 20 to 45% longer than in the CI run of 2a71281 (supply 302 to 342 s a run
  against 203 to 242, startup 50 to 67 against 33 to 41). The startup bench at tt alone took 69 s
  on this design against 54 s on commit 2bb727b, before the power-down circuit. Replacing the
  vdd_up header, the transmission gate of the bias line, or the new hit gate with ideal parts
  one at a time did not bring it back (88 to 92 s each with three runs at once). The startup
  bench at tt with three runs at once took 82 s on 2bb727b, 88.5 s on ecfac39 (the power-down
  circuit) and 94.7 s on a937769 (the clamps of the bias outputs), so the power-down circuit
  accounts for about 15% of a run. The rest of the rise against the CI run of 2a71281 is not
  explained yet. The CI time stays in ``signoff/pending``.
