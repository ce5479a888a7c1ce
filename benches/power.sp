medlar-pulse power bench: idle supply power after power-up calibration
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

* The average runs over whole clock periods after cal_done, so the logic's own switching is in it.
* The reference pin's 20 uA is counted at the supply, from which the host's generator runs.
.csparam supply={vdd} trelease={trel}
.option klu
.control
set num_threads=1
save i(Vsupply) i(Vibias)
tran 0.1n 10.5u 0 2n
meas tran supply_current avg i(Vsupply) from=9.5u to=10.5u
meas tran pin_current avg i(Vibias) from=9.5u to=10.5u
let supply_mw = -supply_current*supply*1e3
let pin_mw = pin_current*supply*1e3
let power_mw = supply_mw + pin_mw
print supply_mw pin_mw power_mw
.endc
.end
