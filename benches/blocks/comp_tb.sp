medlar_comp block testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/medlar_comp.spice

.param vsupply=1.8
.param vcm=1.1
.param ramp=20m
.param rest=0
.param down=0
.param up=0

* SUPPLY AND BIAS
Vdd vdd 0 {vsupply}
Vss vss 0 0
Iicomp vdd i_comp 10u

* THRESHOLD FROM A DAC TAP
Vthr thr_source 0 {vcm}
Rdac thr_source thr 200k
Cdac thr vss 50f

* INPUT
* A slow ramp down and up again (40 us each way) for the trip points, and steps at
* 1 us and 3 us for the delays. Each run uses one of the two.
Vramp in_ramp 0 PWL(0 {vcm+ramp+rest} 40u {vcm-ramp+rest} 80u {vcm+ramp+rest})
Vstep in in_ramp PWL(0 0 1u 0 1.001u {down} 3u {down} 3.001u {up})

Xdut vdd vss in thr out i_comp vdd medlar_comp
Xload out vss vss vdd vdd hit_n sky130_fd_sc_hd__inv_1 ; pins A VGND VNB VPB VPWR Y

.option noinit

.control
let a1 = 0.028
foreach cm 0.95 1.1 1.3
  echo
  echo common mode $cm V
  alterparam vcm=$cm
  alterparam ramp=20m
  alterparam rest=0
  alterparam down=0
  alterparam up=0
  reset
  tran 10n 80u
  let half = v(vdd)[0] / 2
  meas tran trip_fall FIND v(in) WHEN v(out)=half RISE=1
  meas tran trip_rise FIND v(in) WHEN v(out)=half FALL=1
  meas tran supply AVG i(Vdd) FROM=1u TO=80u
  let hysteresis_mv = (trip_rise - trip_fall) * 1000
  let offset_mv = ((trip_rise + trip_fall) / 2 - $cm) * 1000
  let supply_ua = -supply * 1e6
  print trip_fall trip_rise hysteresis_mv offset_mv supply_ua

  * Rest 0.5 A1 above thr, step to 0.1 A1 past the falling trip, then 0.1 A1 past the rising one.
  let restoff = 0.5 * a1
  let vrest = $cm + restoff
  let vdown = trip_fall - 0.1 * a1 - vrest
  let vup = trip_rise + 0.1 * a1 - vrest
  alterparam ramp=0
  alterparam rest=$&restoff
  alterparam down=$&vdown
  alterparam up=$&vup
  reset
  tran 0.05n 5u
  let half = v(vdd)[0] / 2
  meas tran t_high WHEN v(out)=half RISE=1 FROM=1u
  meas tran t_low WHEN v(out)=half FALL=1 FROM=3u
  meas tran thr_low MIN v(thr) FROM=0.9u TO=5u
  meas tran thr_high MAX v(thr) FROM=0.9u TO=5u
  let delay_ns = (t_high - 1.0005u) * 1e9
  let delay_release_ns = (t_low - 3.0005u) * 1e9
  let kickback_mv = max(abs(thr_low - $cm), abs(thr_high - $cm)) * 1000
  print delay_ns delay_release_ns kickback_mv
end
.endc

.end
