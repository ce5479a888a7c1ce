medlar-pulse calres bench: threshold error after power-up calibration, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=9.5u cpad=3p cells_idle=255
* code_typical is the code that calibration sets on the typical sample with no mismatch; the
* uncalibrated error is taken at that code.
.param code_typical=35
* inoise was scaled from 0.5 uA by 0.51 mV over 3.9 mV, a reading that turned out to be baseline
* drift after the sensor bias ramp, so its match to the .noise estimate is not yet confirmed.
.param inoise=0.066u
* idc_start brings shaped about 0.3 A1 below its baseline through the DC transimpedance of about
* 0.93 kOhm, slowly, because the pole-zero network passes a fast step at four times that gain.
* The ramp then crosses the target at about 4 mV/us.
.param idc_start=10u idc_stop=24u
* Gear integration: with the trapezoidal rule, mismatch sample 15 stopped at 13.06 us with
* "timestep too small" on the clock source's branch (CI run of 2026-12-23); gear runs it through.
.option method=gear

xchannel vdd vss anode ibias clk rst_n hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* SENSOR EVENT AND INPUT RAMP
Vphoton photon 0 pwl(0 0 12.7u 0 12.70005u 1 12.7002u 1 12.70025u 0)
xcell anode cathode photon sipm_cell
Iramp 0 anode pwl(0 0 13.0u 0 13.8u {idc_start} 16.8u {idc_stop})
* The noise is gated off around the photoelectron event, whose peak would otherwise take the
* noise's own extremes into A1.
Inoise 0 noise_node dc 0 trrandom(2 2n 0 {inoise} 0)
Rnoise noise_node 0 100k
Vnoise_gate noise_gate 0 pwl(0 1 12.5u 1 12.51u 0 13.0u 0 13.01u 1)
Snoise noise_node anode noise_gate 0 noise_switch
.model noise_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.csparam supply={vdd} typical={code_typical}
.control
set num_threads=1
tran 0.1n 16.8u 0 2n
let half = supply/2
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran string_top avg v(xchannel.i_dac) from=12.3u to=12.6u
meas tran string_bottom avg v(xchannel.i_dac_sink) from=12.3u to=12.6u
meas tran baseline avg v(xchannel.shaped) from=12.55u to=12.69u
meas tran bottom min v(xchannel.shaped) from=12.7u to=13.0u
meas tran t_trip when v(hit)=$&half rise=1 from=13.8u
meas tran hit_before find v(hit) at=13.8u
let cal_done_us = t_cal_done*1e6
let a1_mv = (baseline - bottom)*1e3

* threshold code from the buffers that drive the DAC
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(xchannel.d$bit) at=12.5u
  let code = code + weight*(level_$bit gt supply/2)
  let weight = 2*weight
end

* trip depth below the baseline, against half a photoelectron
let early = t_trip - 20n
meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
let depth_mv = (baseline - shaped_at_trip)*1e3
let error_mv = depth_mv - 0.5*a1_mv
let residual_pct = 100*abs(error_mv)/a1_mv

let deviation = v(xchannel.shaped) - baseline
meas tran quiet_rms rms deviation from=12.1u to=12.49u
let noise_mv = quiet_rms*1e3

* the same threshold moved to the typical code, by the DAC's own step in this sample
let lsb_mv = (string_top - string_bottom)*1e3/63
let uncal_error_mv = error_mv - (typical - code)*lsb_mv
let uncal_pct = 100*abs(uncal_error_mv)/a1_mv
print cal_done_us a1_mv noise_mv code depth_mv lsb_mv uncal_pct

* a trip before the ramp reaches its slow part leaves no figure
if hit_before gt half
  echo "residual_pct = failed"
else
  print residual_pct
end
.endc
.end
