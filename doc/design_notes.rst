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
