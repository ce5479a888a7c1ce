medlar-pulse startup bench: supply ramp, power-good and the whole calibration with the logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
* A relative tolerance of 1e-3 gave the same count and calibration time as 1e-4 in the count
* bench at tt on the extracted core (16 of 16, cal_done 8.8046 us), in less than half the time.
.option reltol=1e-3
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=20u cpad=3p cells_idle=256

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* cal_us counts from the source reaching the lower of vdd and 1.62 V, which is where reset is released.
.csparam supply={vdd} trelease={trel}
.option klu
.control
set num_threads=1
save v(rst_n) v(cal_done) v(cal_fault) v(xchannel.shaped) v(xchannel.thr)
+ v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
tran 0.1n 10u 0 2n
let half = supply/2
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran fault_level find v(cal_fault) at=9.9u
let cal_us = (t_cal_done - trelease)*1e6
print cal_us

* code from the kit buffers that drive the DAC
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(xchannel.d$bit) at=9.9u
  let code = code + weight*(level_$bit gt supply/2)
  let weight = 2*weight
end
let trip = code + 9
let spare_low = code
let spare_high = 63 - trip
let spare_codes = spare_low
if spare_high lt spare_low
  let spare_codes = spare_high
end
if fault_level gt supply/2
  let spare_codes = 0
end
print code trip spare_codes

* TRACE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(rst_n) v(cal_done) v(xchannel.shaped) v(xchannel.thr) v(xchannel.d0) v(xchannel.d1) v(xchannel.d2) v(xchannel.d3) v(xchannel.d4) v(xchannel.d5)
.endc
.end
