* Analog blocks wired as in medlar_channel, with the DAC code from kit buffers held by the bench
* Nodes: vdd vss anode ibias. The code is the parameter code, and steps to code_step at tstep.
.include ../cells/medlar_bias.spice
.include ../cells/medlar_rcg.spice
.include ../cells/medlar_shaper.spice
.include ../cells/medlar_comp.spice
.include ../cells/medlar_dac.spice
.include ../cells/medlar_decap.spice

xbias vdd vss ibias i_tail i_amp i_comp i_sink i_dac i_dac_sink pd_core pd_b nbias vdd_up anode gate medlar_bias
xrcg vdd vss anode drain_rcg gate gate i_tail i_amp medlar_rcg
Vm1 drain drain_rcg 0
xshaper vdd vss drain shaped replica i_sink vdd_up medlar_shaper
xcomp vdd vss shaped thr comp_out i_comp pd_b medlar_comp
xdac vdd vss i_dac i_dac_sink replica nbias d0 d1 d2 d3 d4 d5 thr vdd_up medlar_dac
Cwire_shaped shaped vss 20f
Cwire_drain drain vss 30f
xdecap vdd vss medlar_decap
xhit_n comp_out vss vss vdd vdd hit_n sky130_fd_sc_hd__inv_1
xhit_pin hit_n vss vss vdd vdd hit sky130_fd_sc_hd__inv_4
Chit hit vss 2p

* POWER-DOWN
* Held low. A bench that powers the blocks down alters the pwl of Vpd.
Vpd pd 0 pwl(0 0 1 0)
xpd_in pd vss vss vdd vdd pd_core sky130_fd_sc_hd__buf_2
xpd_b pd_core vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_2

xcode0 c0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xcode1 c1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xcode2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xcode3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xcode4 c4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xcode5 c5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
Vcode0 c0 0 pwl(0 {vdd*(floor(code/1)-2*floor(code/2))} {tstep} {vdd*(floor(code/1)-2*floor(code/2))} {tstep+100p} {vdd*(floor(code_step/1)-2*floor(code_step/2))})
Vcode1 c1 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {tstep} {vdd*(floor(code/2)-2*floor(code/4))} {tstep+100p} {vdd*(floor(code_step/2)-2*floor(code_step/4))})
Vcode2 c2 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {tstep} {vdd*(floor(code/4)-2*floor(code/8))} {tstep+100p} {vdd*(floor(code_step/4)-2*floor(code_step/8))})
Vcode3 c3 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} {tstep} {vdd*(floor(code/8)-2*floor(code/16))} {tstep+100p} {vdd*(floor(code_step/8)-2*floor(code_step/16))})
Vcode4 c4 0 pwl(0 {vdd*(floor(code/16)-2*floor(code/32))} {tstep} {vdd*(floor(code/16)-2*floor(code/32))} {tstep+100p} {vdd*(floor(code_step/16)-2*floor(code_step/32))})
Vcode5 c5 0 pwl(0 {vdd*(floor(code/32)-2*floor(code/64))} {tstep} {vdd*(floor(code/32)-2*floor(code/64))} {tstep+100p} {vdd*(floor(code_step/32)-2*floor(code_step/64))})
