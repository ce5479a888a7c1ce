medlar-pulse wake bench: comparator input after power-down, against its level before, at a fixed code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../sipm.spice
.include ../analog.spice
.include ../fixture.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code=35 code_step=35 tstep=1
.param tpd=6u tdown=20u tafter=10u
.param ref_stop={tpd+1u} ref_start={tpd+tdown}

* The photoelectron fires well before power-down and sizes A1 for the band.
Vphoton photon 0 pwl(0 0 3u 0 3.00005u 1 3.0002u 1 3.00025u 0)
xcell anode cathode photon sipm_cell

.csparam tpd={tpd} twake={tpd+tdown} tstop={tpd+tdown+tafter} level={vdd}
.option klu
.control
set num_threads=1
let pd_rise = tpd + 1n
let pd_fall = twake + 1n
alter @vpd[pwl] = [ 0 0 $&tpd 0 $&pd_rise $&level $&twake $&level $&pd_fall 0 ]
save v(shaped) v(thr) v(anode)
tran 0.1n $&tstop 0 5n
let input = v(shaped) - v(thr)

* A1 AND THE LEVEL BEFORE POWER-DOWN
meas tran baseline avg v(shaped) from=2.8u to=2.99u
meas tran bottom min v(shaped) from=3u to=3.6u
let a1_mv = (baseline - bottom)*1e3
meas tran input_before avg input from=4.5u to=$&tpd
meas tran input_early avg input from=3.7u to=4.5u
let drift_pct = 100*abs(input_before - input_early)/(a1_mv*1e-3)

* WAKE
* The last time the input lies outside 0.05 A1 of its level before power-down, from pd falling.
let band = 0.05*a1_mv*1e-3
let outside = (abs(input - input_before) gt band)*time
meas tran t_outside max outside from=$&twake to=$&tstop
let down_last = twake - 1u
let last = tstop - 1u
meas tran anode_down avg v(anode) from=$&down_last to=$&twake
meas tran input_end avg input from=$&last to=$&tstop
let wake_us = (t_outside - twake)*1e6
let end_error_pct = 100*(input_end - input_before)/(a1_mv*1e-3)
print a1_mv drift_pct anode_down end_error_pct

* A level before power-down that still drifts, or an input still outside the band in the last
* microsecond, leaves no figure.
let unsettled = (drift_pct gt 0.5) + (t_outside gt last)
if unsettled gt 0
  echo "wake_us = failed"
else
  print wake_us
end
.endc
.end
