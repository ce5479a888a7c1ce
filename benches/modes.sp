medlar-pulse modes bench: power-down, wake and a recalibration among dark pulses, after power-up calibration beside switching logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include modes_events.spice
.include host_modes.spice
.option reltol=1e-3
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=9.5u cpad=3p cells_idle={256-cells_fired}
.param idc_start=10u idc_stop=35.5u max_step=100n

* The host sleeps its reference 1 us after pd rises and restarts it as pd falls.
.param ref_stop={t_pd_rise+1u} ref_start={t_pd_fall}

* The channel's own supply current, without the logic load beside it
Vchannel vdd vdd_channel 0
xchannel vdd_channel vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

.include logic_load.spice

* INPUT RAMP AFTER THE RECALIBRATION
* As in the calres bench, 0.3 us after the second A1 event and without its noise
Iramp 0 anode pwl(0 0 {t_residual+0.3u} 0 {t_residual+1.1u} {idc_start} {t_residual+4.1u} {idc_stop})
Btrip trip 0 v=(time>{t_residual+1.1u})*v(hit)

.csparam max_step={max_step} supply={vdd} pd_rise={t_pd_rise} pd_fall={t_pd_fall} request={t_request} a1_event={t_a1} residual={t_residual}
.option klu
.control
set num_threads=1
save v(hit) v(trip) v(cal_done) v(cal_req) v(anode) v(xchannel.shaped) v(xchannel.thr) i(Vchannel) i(Vibias)
+ v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
stop when v(trip) > 1.2
tran 0.1n 91.8u 0 $&max_step
let half = supply/2
meas tran t_cal_done when v(cal_done)=$&half rise=1
let cal_done_us = t_cal_done*1e6

* CODE
let code = 0*time
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight*(v(xchannel.d$bit) gt half)
  let weight = 2*weight
end
let at = a1_event - 0.1u
meas tran code_active find code at=$&at
let at = residual - 0.2u
meas tran code_recal find code at=$&at

* ACTIVE POWER AND A1
* Ten whole clock periods before the event
meas tran active_current avg i(Vchannel) from=12.1u to=13.1u
meas tran active_pin avg i(Vibias) from=12.1u to=13.1u
let active_mw = active_current*supply*1e3
let reference_ua = active_pin*1e6
let from = a1_event - 0.15u
let to = a1_event - 0.01u
meas tran baseline avg v(xchannel.shaped) from=$&from to=$&to
let to = a1_event + 0.3u
meas tran bottom min v(xchannel.shaped) from=$&a1_event to=$&to
let a1_mv = (baseline - bottom)*1e3
print cal_done_us code_active active_mw reference_ua a1_mv

* POWER-DOWN CURRENT
* Supply and reference pin together, where a current out of the pin is not counted. The current
* still falls slowly 20 us after pd rises, so the figure is the later of two 14 us spans before the
* clock restarts, and the earlier one shows the drift.
let from = pd_rise + 20u
let middle = pd_rise + 34u
let to = pd_rise + 48u
meas tran pd_early avg i(Vchannel) from=$&from to=$&middle
meas tran pd_late avg i(Vchannel) from=$&middle to=$&to
meas tran pin_early avg i(Vibias) from=$&from to=$&middle
meas tran pin_late avg i(Vibias) from=$&middle to=$&to
let pd_current_ua = (pd_late + pin_late*(pin_late gt 0))*1e6
let pd_early_ua = (pd_early + pin_early*(pin_early gt 0))*1e6
let pd_pin_ua = pin_late*1e6
print pd_current_ua pd_early_ua pd_pin_ua

* RECALIBRATION
* cal_done must fall after the request and rise again; min and max never fail, so they go first.
meas tran t_request when v(cal_req)=$&half rise=1
let to = t_request + 0.5u
meas tran done_dip min v(cal_done) from=$&t_request to=$&to
let recal_ok = done_dip lt half
if recal_ok
  meas tran t_dip when v(cal_done)=$&half fall=1 from=$&t_request
  meas tran done_back max v(cal_done) from=$&t_dip to=$&residual
  let recal_ok = done_back gt half
end
if recal_ok
  meas tran t_recal_done when v(cal_done)=$&half rise=1 from=$&t_dip
  let recal_us = (t_recal_done - t_request)*1e6
  print recal_us code_recal
else
  echo "modes: no recalibration after the request"
  echo "recal_us = failed"
end

* RESIDUAL AFTER THE RECALIBRATION
* As in the calres bench: the baseline from the noise-free span before the event, two earlier spans
* that must agree with it within 2% of A1, and the trip on the slow ramp against half of A1.
let from = residual - 0.15u
let to = residual - 0.01u
meas tran recal_baseline avg v(xchannel.shaped) from=$&from to=$&to
let from = residual - 0.7u
let middle = residual - 0.45u
let to = residual - 0.2u
meas tran baseline_first avg v(xchannel.shaped) from=$&from to=$&middle
meas tran baseline_second avg v(xchannel.shaped) from=$&middle to=$&to
let to = residual + 0.3u
meas tran recal_bottom min v(xchannel.shaped) from=$&residual to=$&to
let from = residual - 0.7u
let to = residual - 0.02u
meas tran hit_quiet max v(hit) from=$&from to=$&to
let from = residual + 0.3u
let to = residual + 1.1u
meas tran hit_before max v(hit) from=$&from to=$&to
let slow_from = to
if hit_quiet gt hit_before
  let hit_before = hit_quiet
end
let recal_a1_mv = (recal_baseline - recal_bottom)*1e3
let drift_first = abs(baseline_first - recal_baseline)*1e3
let drift_second = abs(baseline_second - recal_baseline)*1e3
let drift_pct = 100*drift_first/recal_a1_mv
if drift_second gt drift_first
  let drift_pct = 100*drift_second/recal_a1_mv
end
meas tran trip_level max v(trip)
print recal_a1_mv drift_pct

let void = 0
if hit_before gt half
  echo "modes: hit before the slow ramp"
  let void = 1
end
if drift_pct gt 2
  echo "modes: baseline still moving"
  let void = 1
end
if trip_level lt half
  echo "modes: no trip on the slow ramp"
  let void = 1
end
if void
  echo "residual_pct = failed"
else
  meas tran t_trip when v(hit)=$&half rise=1 from=$&slow_from
  let early = t_trip - 20n
  meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
  let depth_mv = (recal_baseline - shaped_at_trip)*1e3
  let residual_pct = 100*abs(depth_mv - 0.5*recal_a1_mv)/recal_a1_mv
  print depth_mv residual_pct
end

* TRACES
* hit for the pulse count, and the plot's nodes for the post script, which also finds the wake
wrdata hit.txt v(hit)
set wr_singlescale
set wr_vecnames
let anode = v(anode)
let shaped = v(xchannel.shaped)
let thr = v(xchannel.thr)
let hit = v(hit)
let cal_done = v(cal_done)
wrdata waves.txt anode shaped thr hit code cal_done
.endc
.end
