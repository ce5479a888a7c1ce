medlar-pulse count bench: 16 sensor pulses after power-up calibration, beside switching logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
.include count_events.spice
* A relative tolerance of 1e-3 gave the same count and calibration time as 1e-4 in the count
* bench at tt on the extracted core (16 of 16, cal_done 8.8046 us), in less than half the time.
.option reltol=1e-3
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=9.5u cpad=3p cells_idle={256-cells_fired}

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

.include logic_load.spice

.csparam supply={vdd} trelease={trel}
.option klu
.control
set num_threads=1
save v(cal_done) v(hit) v(xchannel.shaped) v(xchannel.thr) v(anode)
* A 10 ns largest step moved no hit edge by more than 1 ns against 2 ns, and the levels by 0.03 mV.
tran 0.1n 17.1u 0 10n
let half = supply/2
meas tran t_cal_done when v(cal_done)=$&half rise=1
let cal_done_us = t_cal_done*1e6
print cal_done_us
wrdata hit.txt v(hit)
wrdata levels.txt v(xchannel.shaped) v(xchannel.thr) v(anode)
.endc
.end
