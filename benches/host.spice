* Host pins of the logic: clock, power-good reset (parameter trel from the deck) and the mode pins

* CLOCK AND RESET
* The clock starts with the supply ramp; reset is released where the source reaches the lower of
* vdd and 1.62 V, so calibration never runs below the supply range.
Vclock clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclock clk_source clk 50
Vreset rst_source 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Rreset rst_source rst_n 50

* MODE PINS
* Held low: the channel stays active and never recalibrates.
Vpd pd 0 0
Vcal_req cal_req 0 0
