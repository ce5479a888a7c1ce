medlar-pulse count bench: 16 sensor pulses after power-up calibration, beside switching logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include host.spice
.include count_events.spice
.param vdd=1.8 vdd_start=0 trel={min(1.62,vdd)/vdd*1u} ramp_from=0 tramp=8u cpad=3p cells_idle={256-cells_fired}

xchannel vdd vss anode ibias clk rst_n hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* SWITCHING LOGIC
* 32 kit inverters in a chain from the clock pin share the supply pin with the channel.
xlogic0 clk logic1 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic1 logic1 logic2 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic2 logic2 logic3 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic3 logic3 logic4 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic4 logic4 logic5 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic5 logic5 logic6 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic6 logic6 logic7 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic7 logic7 logic8 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic8 logic8 logic9 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic9 logic9 logic10 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic10 logic10 logic11 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic11 logic11 logic12 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic12 logic12 logic13 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic13 logic13 logic14 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic14 logic14 logic15 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic15 logic15 logic16 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic16 logic16 logic17 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic17 logic17 logic18 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic18 logic18 logic19 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic19 logic19 logic20 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic20 logic20 logic21 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic21 logic21 logic22 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic22 logic22 logic23 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic23 logic23 logic24 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic24 logic24 logic25 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic25 logic25 logic26 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic26 logic26 logic27 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic27 logic27 logic28 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic28 logic28 logic29 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic29 logic29 logic30 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic30 logic30 logic31 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xlogic31 logic31 logic32 vss vss vdd vdd sky130_fd_sc_hd__inv_1
Clogic logic32 vss 20f

.tran 0.1n 15.6u 0 2n
.meas tran t_cal_done when v(cal_done)={vdd/2} rise=1
.control
set num_threads=1
run
let cal_done_us = t_cal_done*1e6
print cal_done_us
wrdata hit.txt v(hit)
.endc
.end
