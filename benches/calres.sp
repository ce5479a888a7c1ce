medlar-pulse calres bench: threshold error after power-up calibration, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
.include calres_noise.spice
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=9.5u cpad=3p cells_idle=255
* inoise gives 0.51 mV rms at shaped, the pulse bench's .noise estimate at tt, with the points
* of benches/noise.py (1.05 mV for 1 uA, in 250 ns spans of a run without the logic).
* The noise run reads 0.46 mV at tt (noise_mv) since the source became a B source, which the
* simulator samples at 2 ns or less rather than at each 4 ns point.
.param inoise=0.48u
* idc_start brings shaped about 0.3 A1 below its baseline through the DC transimpedance of about
* 0.93 kOhm, slowly, because the pole-zero network passes a fast step at four times that gain.
* The ramp then crosses the target at about 8 mV/us, and the run stops at the trip.
.param idc_start=10u idc_stop=35.5u
* A channel without calibration would be trimmed to one code for every part: the code that this
* bench calibrates at tt with no mismatch. The row calres_typical_code holds it to that run.
.param code_typical=28
* Gear integration: with the trapezoidal rule, mismatch sample 15 stopped at 13.06 us with
* "timestep too small" on the clock source's branch (CI run of 2026-12-23); gear runs it through.
.option method=gear
* reltol 1e-3 moved the calres figures at tt on the extracted core by 0.07% of A1 against 1e-4
* (residual 1.03 against 1.10%), in 60% of the time.
.option reltol=1e-3

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

.include logic_load.spice

* SENSOR EVENT, INPUT RAMP AND NOISE
* The noise is a current source with no DC path, so the anode carries the same load in every
* window. It is zero from 13.0 to 13.5 us, around the A1 event. The windows open 1 us after the
* sensor bias ramp, once shaped minus thr has settled (settle bench).
Vphoton photon 0 pwl(0 0 13.2u 0 13.20005u 1 13.2002u 1 13.20025u 0)
xcell anode cathode photon sipm_cell
Iramp 0 anode pwl(0 0 13.5u 0 14.3u {idc_start} 17.3u {idc_stop})
xnoise anode calres_noise inoise={inoise}
Btrip trip 0 v=(time>14.3u)*v(hit)

.csparam supply={vdd} code_typical={code_typical}
.option klu
.control
set num_threads=1
save v(hit) v(trip) v(cal_done) v(xchannel.shaped) v(xchannel.i_dac) v(xchannel.i_dac_sink)
+ v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
stop when v(trip) > 1.2
tran 0.1n 17.3u 0 2n
let half = supply/2
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran string_top avg v(xchannel.i_dac) from=12.8u to=13.1u
meas tran string_bottom avg v(xchannel.i_dac_sink) from=12.8u to=13.1u
meas tran t_trip when v(hit)=$&half rise=1 from=14.3u
meas tran hit_quiet max v(hit) from=12.5u to=13.18u
meas tran hit_before max v(hit) from=13.5u to=14.3u
if hit_quiet gt hit_before
  let hit_before = hit_quiet
end
let cal_done_us = t_cal_done*1e6

* BASELINE, ITS SLOPE AND A1
* The baseline is taken in the noise-free span before the event. Two noisy spans before it
* must agree with it, or the baseline is still moving and the run gives no figure.
meas tran baseline avg v(xchannel.shaped) from=13.05u to=13.19u
meas tran baseline_first avg v(xchannel.shaped) from=12.5u to=12.75u
meas tran baseline_second avg v(xchannel.shaped) from=12.75u to=13u
meas tran bottom min v(xchannel.shaped) from=13.2u to=13.5u
let a1_mv = (baseline - bottom)*1e3
let drift_first = abs(baseline_first - baseline)*1e3
let drift_second = abs(baseline_second - baseline)*1e3
let drift_pct = 100*drift_first/a1_mv
if drift_second gt drift_first
  let drift_pct = 100*drift_second/a1_mv
end

* NOISE
* rms about the mean of each 250 ns span, so that no drift is counted as noise
let mean_square = 0
foreach span 12.5 12.75
  let from = $span*1e-6
  let to = from + 250n
  meas tran span_mean avg v(xchannel.shaped) from=$&from to=$&to
  let deviation = v(xchannel.shaped) - span_mean
  meas tran span_rms rms deviation from=$&from to=$&to
  let mean_square = mean_square + span_rms^2/2
end
let noise_mv = sqrt(mean_square)*1e3

* threshold code from the buffers that drive the DAC
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(xchannel.d$bit) at=13u
  let code = code + weight*(level_$bit gt supply/2)
  let weight = 2*weight
end

* trip depth below the baseline, against half a photoelectron
let early = t_trip - 20n
meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
let depth_mv = (baseline - shaped_at_trip)*1e3
let error_mv = depth_mv - 0.5*a1_mv
let residual_pct = 100*abs(error_mv)/a1_mv

let lsb_mv = (string_top - string_bottom)*1e3/63
print cal_done_us a1_mv noise_mv drift_pct code depth_mv lsb_mv

* A trip before the ramp reaches its slow part, a moving baseline, or noise more than a quarter
* away from the .noise estimate leaves no figure.
let void = 0
if hit_before gt half
  echo "calres: hit before the slow ramp"
  let void = 1
end
if drift_pct gt 2
  echo "calres: baseline still moving"
  let void = 1
end
if abs(noise_mv - 0.51) gt 0.13
  echo "calres: noise off its estimate"
  let void = 1
end

* UNCALIBRATED ERROR
* The trip error moved from the calibrated code to code_typical by this run's own DAC step
let uncal_mv = error_mv - (code_typical - code)*lsb_mv
let uncal_pct = 100*abs(uncal_mv)/a1_mv
let code_offset = code - code_typical
if void
  echo "residual_pct = failed"
  echo "error_mv = failed"
  echo "uncal_pct = failed"
  echo "code_offset = failed"
else
  print residual_pct error_mv uncal_pct code_offset
end
.endc
.end
