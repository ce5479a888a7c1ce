* Host pins of the logic in the modes bench (times from modes_events.spice)

* CLOCK AND RESET
* Two pulse trains in series, both low between them: the first stops 5 cycles after pd rises and
* the second starts one period or more before pd falls, on the same 100 ns grid.
Vclock clk_source clk_restart pulse(0 {vdd} 0 1n 1n 49n 100n {clock_pulses})
Vclock_restart clk_restart 0 pulse(0 {vdd} {t_clock_restart} 1n 1n 49n 100n)
Rclock clk_source clk 50
Vreset rst_source 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Rreset rst_source rst_n 50

* MODE PINS
Vpd pd_source 0 pwl(0 0 {t_pd_rise} 0 {t_pd_rise+1n} {vdd} {t_pd_fall} {vdd} {t_pd_fall+1n} 0)
Rpd pd_source pd 50
Vcal_req cal_req_source 0 pwl(0 0 {t_request} 0 {t_request+1n} {vdd})
Rcal_req cal_req_source cal_req 50
