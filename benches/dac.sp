medlar-pulse dac bench: threshold steps through kit buffers, against the one-photoelectron amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code=24 code_step=32 tstep=800n

Vphoton photon 0 pwl(0 0 300n 0 300.05n 1 300.2n 1 300.25n 0)
xcell anode cathode photon sipm_cell

.csparam supply={vdd}
.control
set num_threads=1

* CODES AT DC
dc Vcode 0 63 1
let level = v(thr)
let steps = level[1,63] - level[0,62]
let step_max_mv = vecmax(steps)*1e3
let step_min_mv = vecmin(steps)*1e3
let window_low_v = level[0]
let window_high_v = level[63]
let lsb = (level[32] - level[24])/8
print step_max_mv step_min_mv window_low_v window_high_v
set step_max = $&step_max_mv
set lsb = $&lsb

* ONE PHOTOELECTRON AND AN 8-LSB STEP
tran 0.05n 1000n 0 1n
meas tran baseline avg v(shaped) from=200n to=295n
meas tran bottom min v(shaped) from=300n to=600n
meas tran settled avg v(thr) from=980n to=1000n
let a1_mv = (baseline - bottom)*1e3
let step_over_a1 = $step_max/a1_mv
let near = settled - 0.25*$lsb
meas tran t_settle when v(thr)=$&near cross=last
let settle_ns = (t_settle - 800n)*1e9
print a1_mv step_over_a1 settle_ns
.endc
.end
