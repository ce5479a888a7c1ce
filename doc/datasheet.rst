medlar-pulse datasheet
======================

medlar-pulse reads one 16 x 16 analog SiPM on SKY130. Every figure below comes from the
schematic (no block is drawn yet) with estimated wire loads and junction areas, simulated in
ngspice 45 by ``signoff sim signoff/medlar.toml BENCH --corner CORNER`` on 2026-12-22, one bench
at one corner a run, at the cells of the commit that carries this page. The rows marked as
project rows come from the ``signoff run`` of the CI run of 2026-12-23 on a clean clone. The noise figures are
estimates from .noise integrated over 10 kHz to 500 MHz, because ngspice has no transient noise.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 25 C
     - typical
   * - ss_cold, ss_hot
     - slow
     - 1.62 V
     - -20 C, 85 C
     - high
   * - ff_cold, ff_hot
     - fast
     - 1.98 V
     - -20 C, 85 C
     - low

Signal path
-----------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Baseline at shaped, V (pulse)
     - 1.122
     - 1.155
     - 1.245
     - 0.995
     - 1.057
   * - A1, one photoelectron, mV (pulse)
     - 31.2
     - 31.6
     - 32.3
     - 29.1
     - 30.1
   * - Output noise, mV rms, .noise estimate (pulse)
     - 0.51
     - 0.45
     - 0.50
     - 0.49
     - 0.56
   * - A1 over noise (pulse, limit 20 or more)
     - 61.4
     - 70.5
     - 64.7
     - 59.2
     - 53.7
   * - Loop phase margin, worst of 1 pF and 5 pF pad and M1 at 110 uA, deg (loop, limit 45)
     - 60.1
     - 63.3
     - 64.9
     - 55.4
     - 57.7
   * - Loop phase margin with 5 pF at the anode, deg (loop, project row, limit 45)
     - 71.2
     - 74.4
     - 76.5
     - 65.8
     - 67.2
   * - Loop phase margin with 5 pF and M1 at its 15-photoelectron current, deg (loop, project row, limit 45)
     - 60.1
     - 63.3
     - 64.9
     - 55.4
     - 57.7
   * - M1 standing current, uA (linearity, limit 340)
     - 453
     - 450
     - 455
     - 452
     - 455
   * - Peak deviation over 1 to 15 photoelectrons, % of full scale (linearity, limit 5)
     - 1.18
     - 1.61
     - 1.71
     - 1.05
     - 1.11

Threshold and calibration
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Largest DAC step over A1 (dac, limit 0.1)
     - 0.059
     - 0.065
     - 0.066
     - 0.054
     - 0.054
   * - 8-code step settled to 0.25 code, ns (dac, limit 60)
     - 13.9
     - 20.0
     - 9.9
     - 6.3
     - 5.7
   * - Calibration time from the supply at 1.62 V, us (startup, limit 10)
     - 7.90
     - 7.91
     - 7.91
     - 7.99
     - 7.99
   * - Trip code found on the baseline (startup)
     - 43
     - 43
     - 46
     - 39
     - 45
   * - Codes left at the nearer end of the DAC (startup, limit 4)
     - 20
     - 20
     - 17
     - 24
     - 18

Whole channel
-------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Events of a 150 ns 1-pe pair answered by exactly one pulse (pair, limit 2)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Events of 16 answered by exactly one pulse, with 32 inverters switching (count, limit 16)
     - 16
     - 16
     - 16
     - 16
     - 16
   * - Missed, doubled and stray hit edges of the pair (pair, project row, limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Missed, doubled and stray hit edges of the 16 events (count, project row, limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Idle supply power after calibration, mW (power, limit 4.6)
     - 2.18
     -
     -
     -
     -

Calibration residual
--------------------

The calres bench (``signoff sim`` on 2026-12-23 with gear integration; 16 fixed-seed mismatch samples of the whole channel at tt, seeded noise at the
anode, schematic) gives a residual threshold error of 15.6 to 19.6% of A1, against the limit of
10%; before calibration the same thresholds would have been 2.2 to 49.1% off. The row is open
(see ``signoff/pending`` and the design notes): the slow input ramp trips 4 to 5 mV early,
because the baseline is still recovering from the 7 V sensor bias ramp when the threshold is
judged (a drift of about 3 mV/us at 12 us).

The count bench's waveform at tt (``doc/count_tt.png``) shows the shaped output, the calibrated
threshold and hit over the count window.

.. image:: count_tt.png
