medlar-pulse slowramp bench: calibration during a 1 ms supply ramp, reset held low until vdd is in range, and the threshold at the final supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
* This bench keeps the relative tolerance of 1e-4: at 1e-3 the d_cosim link stopped at tt and
* ff_cold with a time reversal in the Icarus shim near 0.9 ms (CI run of 2026-12-23).
.param vdd=1.8 cpad=3p cells_idle=255 trel={min(1.62,vdd)/vdd*1m}
.param idc_start=10u idc_stop=35.5u

* SUPPLY
* 0 to vdd in 1 ms, both pins behind the package
Vsupply vdd_source 0 pwl(0 0 1m {vdd})
Rsupply vdd_source vdd_package 0.5
Lsupply vdd_package vdd 1n
Vground ground_source 0 0
Rground ground_source ground_package 0.5
Lground ground_package vss 1n

* HOST
* Reset is released where the supply reaches the lower of vdd and 1.62 V. The clock starts 2 us
* before that and stops after 130 cycles, 3 us after calibration ends. With reset low the logic
* holds, and the 18 000 clock edges of the ramp, or the 1 300 after calibration, would only cost
* simulation time.
Vclock clk_source 0 pulse(0 {min(1.62,vdd)} {trel-2u} 1n 1n 49n 100n 130)
Rclock clk_source clk 50
Vreset rst_source 0 pwl(0 0 {trel} 0 {trel+1n} {min(1.62,vdd)})
Rreset rst_source rst_n 50
Vpd pd 0 0
Vcal_req cal_req 0 0

* REFERENCE CURRENT
Iref 0 ibias 20u
Rref ibias 0 10Meg
Cref ibias 0 1p

* SENSOR
* 1 V below breakdown during calibration. The host raises the bias by 7 V from 1.015 ms, after
* calibration at every corner and after the supply ramp.
Vramp ramp 0 pwl(0 0 1.015m 0 1.017m 1)
xsupply sipm_bias ramp sipm_supply
xbody anode cathode sipm_bias sipm_body cpad={cpad}
xidle anode cathode sipm_idle cells={cells_idle}

* EVENT AND INPUT RAMP AT THE FINAL SUPPLY
* 43 us after the bias ramp, the same event and slow ramp as in the calres bench, without its
* noise. The run stops at the trip.
Vphoton photon 0 pwl(0 0 1.0602m 0 1.06020005m 1 1.0602002m 1 1.06020025m 0)
xcell anode cathode photon sipm_cell
Iramp 0 anode pwl(0 0 1.0605m 0 1.0613m {idc_start} 1.0643m {idc_stop})
Btrip trip 0 v=(time>1.0613m)*v(hit)

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* The steps are limited to 100 ns, against 2 ns in the other benches, because the ramp holds
* 1 ms with nothing but slow bias movement. Every clock edge, and every corner of the event and
* the input ramp, is a breakpoint and is resolved.
.csparam supply={min(1.62,vdd)} trelease={trel} final={vdd}
.option klu
.control
set num_threads=1
save v(vdd) v(cal_done) v(cal_fault) v(hit) v(trip) v(xchannel.shaped)
+ v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
stop when v(trip) > 1.2
tran 1n 1.0643m 0 100n
let half = supply/2
let at_end = trelease + 11.5u
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran fault_level find v(cal_fault) at=$&at_end
let cal_us = (t_cal_done - trelease)*1e6
print cal_us

* code from the kit buffers that drive the DAC
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(xchannel.d$bit) at=$&at_end
  let code = code + weight*(level_$bit gt half)
  let weight = 2*weight
end
let trip = code + 9
let spare_low = code
let spare_high = 63 - trip
let spare_codes = spare_low
if spare_high lt spare_low
  let spare_codes = spare_high
end
if fault_level gt half
  let spare_codes = 0
end
print code trip spare_codes

* THRESHOLD AT THE FINAL SUPPLY
* As in the calres bench: a noise-free span before the event gives the baseline, and two spans
* 10 and 15 us earlier must agree with it within 2% of A1, or the baseline is still moving.
let final_half = final/2
meas tran vdd_final avg v(vdd) from=1.0595m to=1.0600m
meas tran baseline avg v(xchannel.shaped) from=1.0600m to=1.0602m
meas tran baseline_first avg v(xchannel.shaped) from=1.0400m to=1.0450m
meas tran baseline_second avg v(xchannel.shaped) from=1.0450m to=1.0500m
meas tran bottom min v(xchannel.shaped) from=1.0602m to=1.0605m
meas tran hit_quiet max v(hit) from=1.0400m to=1.06018m
meas tran hit_before max v(hit) from=1.0605m to=1.0613m
if hit_quiet gt hit_before
  let hit_before = hit_quiet
end
let a1_mv = (baseline - bottom)*1e3
let drift_first = abs(baseline_first - baseline)*1e3
let drift_second = abs(baseline_second - baseline)*1e3
let drift_pct = 100*drift_first/a1_mv
if drift_second gt drift_first
  let drift_pct = 100*drift_second/a1_mv
end
print vdd_final a1_mv drift_pct

* A trip before the ramp reaches its slow part (a threshold under 0.3 A1) or a moving baseline
* leaves no residual, and the trip is not looked for.
let void = 0
if hit_before gt final_half
  echo "slowramp: hit before the slow ramp"
  let void = 1
end
if drift_pct gt 2
  echo "slowramp: baseline still moving"
  let void = 1
end
if void
  echo "residual_pct = failed"
else
  meas tran t_trip when v(hit)=$&final_half rise=1 from=1.0613m
  let early = t_trip - 20n
  meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
  let depth_mv = (baseline - shaped_at_trip)*1e3
  let residual_pct = 100*abs(depth_mv - 0.5*a1_mv)/a1_mv
  print depth_mv residual_pct
end
.endc
.end
