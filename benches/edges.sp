medlar-pulse edges bench: clock-edge excursion of shaped minus thr beside switching logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.include logic_load.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code=35 code_step=35 tstep=1

* CLOCK
* 20 cycles from 1 us, then the clock stops so that A1 is taken on a quiet channel.
Vclock clk_source 0 pulse(0 {vdd} 1u 1n 1n 49n 100n 20)
Rclock clk_source clk 50

Vphoton photon 0 pwl(0 0 3.3u 0 3.30005u 1 3.3002u 1 3.30025u 0)
xcell anode cathode photon sipm_cell

.option klu
.control
set num_threads=1
save v(shaped) v(thr)
tran 0.05n 3.7u 0 0.5n
let difference = v(shaped) - v(thr)
meas tran quiet avg difference from=0.8u to=0.99u
meas tran highest max difference from=1u to=3.1u
meas tran lowest min difference from=1u to=3.1u
meas tran baseline avg v(shaped) from=3.2u to=3.29u
meas tran bottom min v(shaped) from=3.3u to=3.6u
let a1_mv = (baseline - bottom)*1e3
let rise_mv = (highest - quiet)*1e3
let fall_mv = (quiet - lowest)*1e3
let excursion_mv = rise_mv
if fall_mv gt rise_mv
  let excursion_mv = fall_mv
end
let edge_over_a1 = excursion_mv/a1_mv
print a1_mv rise_mv fall_mv edge_over_a1
.endc
.end
