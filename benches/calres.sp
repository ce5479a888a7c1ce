medlar-pulse calres bench: threshold error after power-up calibration, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=8u cpad=3p cells_idle=255
* code_typical is the code that calibration sets on the typical sample with no mismatch; the
* uncalibrated error is taken at that code.
.param code_typical=24
* inoise is sized so that the shaped rms at tt equals the pulse bench's .noise estimate.
.param inoise=0.2u
* idc_start brings shaped about 0.3 A1 below its baseline, and the ramp then crosses the target slowly.
.param idc_start=6u idc_stop=14u

xchannel vdd vss anode ibias clk rst_n hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* SENSOR EVENT AND INPUT RAMP
Vphoton photon 0 pwl(0 0 11.2u 0 11.20005u 1 11.2002u 1 11.20025u 0)
xcell anode cathode photon sipm_cell
Iramp 0 anode pwl(0 0 11.6u 0 11.7u {idc_start} 15.7u {idc_stop})
Inoise 0 anode dc 0 trrandom(2 2n 0 {inoise} 0)

.tran 0.1n 15.7u 0 2n
.meas tran t_cal_done when v(cal_done)={vdd/2} rise=1
.meas tran thr_reset find v(xchannel.thr) at={trel+500n}
.meas tran thr_cal avg v(xchannel.thr) from=10.8u to=11.1u
.meas tran baseline avg v(xchannel.shaped) from=10.8u to=11.19u
.meas tran bottom min v(xchannel.shaped) from=11.2u to=11.5u
.meas tran t_trip when v(hit)={vdd/2} rise=1 from=11.7u
.csparam supply={vdd} typical={code_typical}
.control
set num_threads=1
run
let cal_done_us = t_cal_done*1e6
let a1_mv = (baseline - bottom)*1e3

* threshold code from the buffers that drive the DAC
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(xchannel.d$bit) at=11u
  let code = code + weight*(level_$bit > supply/2)
  let weight = 2*weight
end

* trip depth below the baseline, against half a photoelectron
let early = t_trip - 20n
meas tran shaped_at_trip avg v(xchannel.shaped) from=$&early to=$&t_trip
let depth_mv = (baseline - shaped_at_trip)*1e3
let error_mv = depth_mv - 0.5*a1_mv
let residual_pct = 100*abs(error_mv)/a1_mv

* the same threshold moved to the typical code, from the DAC's own step in this sample
let lsb_mv = (thr_cal - thr_reset)*1e3/code
let uncal_error_mv = error_mv - (typical - code)*lsb_mv
let uncal_pct = 100*abs(uncal_error_mv)/a1_mv
print cal_done_us a1_mv code depth_mv lsb_mv residual_pct uncal_pct
.endc
.end
