medlar-pulse supply bench: threshold error after the supply moves from 1.62 to 1.98 V and back, calibrated at 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include supply_noise.spice
.param vdd=1.8 cpad=3p cells_idle=255
.param inoise=0.48u idc_start=10u idc_stop=35.5u
.option method=gear
* reltol 1e-3 as in the calres bench, whose figures at tt on the extracted core it moved by
* 0.07% of A1 against 1e-4 (residual 1.03 against 1.10%); this bench measures the same way.
.option reltol=1e-3

* SUPPLY
* The bench sets its own supply whatever the corner's vdd: 1.62 V for calibration, 1.98 V from
* 9.5 to 17.3 us, then 1.62 V again. Both pins reach the board through the package.
Vsupply vdd_source 0 pwl(0 0 1u 1.62 9.5u 1.62 11.5u 1.98 17.3u 1.98 19.3u 1.62)
Rsupply vdd_source vdd_package 0.5
Lsupply vdd_package vdd 1n
Vground ground_source 0 0
Rground ground_source ground_package 0.5
Lground ground_package vss 1n

* HOST
* Clock and reset swing 1.62 V, a valid high at either supply. Reset is released at 1 us.
Vclock clk_source 0 pulse(0 1.62 0 1n 1n 49n 100n)
Rclock clk_source clk 50
Vreset rst_source 0 pwl(0 0 1u 0 1.001u 1.62)
Rreset rst_source rst_n 50
Vpd pd 0 0
Vcal_req cal_req 0 0

* REFERENCE CURRENT
Iref 0 ibias 20u
Rref ibias 0 10Meg
Cref ibias 0 1p

* SENSOR
* Biased from the start; the sensor bias ramp has a bench of its own.
Vramp ramp 0 1
xsupply sipm_bias ramp sipm_supply
xbody anode cathode sipm_bias sipm_body cpad={cpad}
xidle anode cathode sipm_idle cells={cells_idle}

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

.include logic_load.spice

* EVENTS, INPUT RAMPS AND NOISE
* One photoelectron and one slow input ramp at each supply level, as in the calres bench. The
* noise is zero for 200 ns before and 300 ns after each event, and the run stops at the second
* trip.
Vphoton photon 0 pwl(0 0 12.7u 0 12.70005u 1 12.7002u 1 12.70025u 0 20.5u 0 20.50005u 1 20.5002u 1 20.50025u 0)
xcell anode cathode photon sipm_cell
Iramp 0 anode pwl(0 0 13.0u 0 13.8u {idc_start} 16.8u {idc_stop} 17.3u 0 20.8u 0 21.6u {idc_start} 24.6u {idc_stop})
xnoise anode supply_noise inoise={inoise}
Btrip trip 0 v=(time>21.6u)*v(hit)

.option klu
.control
set num_threads=1
save v(hit) v(trip) v(cal_done) v(vdd) v(xchannel.shaped)
stop when v(trip) > 1.2
tran 0.1n 24.6u 0 2n
meas tran t_cal_done when v(cal_done)=0.81 rise=1
meas tran vdd_high avg v(vdd) from=12.0u to=12.5u
meas tran vdd_back avg v(vdd) from=19.8u to=20.3u
let cal_done_us = t_cal_done*1e6
print cal_done_us vdd_high vdd_back

* EACH SUPPLY LEVEL
* The same steps as the calres bench: two noisy spans and a noise-free one give the baseline and
* its drift, the event gives A1, and the ramp's trip gives the threshold depth.
let void = 0
set levels = ( high back )
foreach index 1 2
  set level = $levels[$index]
  let start = 12.0u
  if $index = 2
    let start = 19.8u
  end
  let first_end = start + 250n
  let second_end = start + 500n
  let quiet_start = start + 550n
  let event = start + 700n
  let event_end = start + 1u
  let ramp_slow = start + 1.8u
  let ramp_end = start + 4.8u
  meas tran baseline avg v(xchannel.shaped) from=$&quiet_start to=$&event
  meas tran baseline_first avg v(xchannel.shaped) from=$&start to=$&first_end
  meas tran baseline_second avg v(xchannel.shaped) from=$&first_end to=$&second_end
  meas tran bottom min v(xchannel.shaped) from=$&event to=$&event_end
  let quiet_end = event - 20n
  let ramp_start = event_end
  meas tran hit_quiet max v(hit) from=$&start to=$&quiet_end
  meas tran hit_before max v(hit) from=$&ramp_start to=$&ramp_slow
  if hit_quiet gt hit_before
    let hit_before = hit_quiet
  end
  meas tran t_trip when v(hit)=0.81 rise=1 from=$&ramp_slow to=$&ramp_end
  let early = t_trip - 20n
  meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
  let a1_mv_$level = (baseline - bottom)*1e3
  let drift_first = abs(baseline_first - baseline)*1e3
  let drift_second = abs(baseline_second - baseline)*1e3
  let drift_pct_$level = 100*drift_first/a1_mv_$level
  if drift_second gt drift_first
    let drift_pct_$level = 100*drift_second/a1_mv_$level
  end
  let depth_mv_$level = (baseline - shaped_at_trip)*1e3
  let residual_$level = 100*abs(depth_mv_$level - 0.5*a1_mv_$level)/a1_mv_$level
  print a1_mv_$level drift_pct_$level depth_mv_$level
  if hit_before gt 0.81
    echo "supply: hit before the slow ramp at $level"
    let void = 1
  end
  if drift_pct_$level gt 2
    echo "supply: baseline still moving at $level"
    let void = 1
  end
end

* NOISE
let mean_square = 0
foreach span 12.0 12.25
  let from = $span*1e-6
  let to = from + 250n
  meas tran span_mean avg v(xchannel.shaped) from=$&from to=$&to
  let deviation = v(xchannel.shaped) - span_mean
  meas tran span_rms rms deviation from=$&from to=$&to
  let mean_square = mean_square + span_rms^2/2
end
let noise_mv = sqrt(mean_square)*1e3
print noise_mv
if abs(noise_mv - 0.51) gt 0.13
  echo "supply: noise off its estimate"
  let void = 1
end

if void
  echo "residual_high_pct = failed"
  echo "residual_back_pct = failed"
else
  let residual_high_pct = residual_high
  let residual_back_pct = residual_back
  print residual_high_pct residual_back_pct
end
.endc
.end
