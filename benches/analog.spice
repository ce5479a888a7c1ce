* Analog blocks wired as in medlar_channel, with the DAC code from kit buffers held by the bench
* Nodes: vdd vss anode ibias. The code is the parameter code, and steps to code_step at tstep.
.include ../cells/medlar_bias.spice
.include ../cells/medlar_rcg.spice
.include ../cells/medlar_shaper.spice
.include ../cells/medlar_comp.spice
.include ../cells/medlar_dac.spice

xbias vdd vss ibias i_tail i_amp i_comp i_sink i_dac medlar_bias
xrcg vdd vss anode drain_rcg gate gate i_tail i_amp medlar_rcg
Vm1 drain drain_rcg 0
xshaper vdd vss drain shaped i_sink medlar_shaper
xcomp vdd vss shaped thr comp_out i_comp medlar_comp
xdac vdd vss i_dac d0 d1 d2 d3 d4 d5 thr medlar_dac
Cwire_shaped shaped vss 20f
Cwire_drain drain vss 30f
xhit_n comp_out hit_n vss vss vdd vdd sky130_fd_sc_hd__inv_1
xhit_pin hit_n hit vss vss vdd vdd sky130_fd_sc_hd__inv_4
Chit hit vss 2p

xcode0 c0 d0 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode1 c1 d1 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode2 c2 d2 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode3 c3 d3 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode4 c4 d4 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode5 c5 d5 vss vss vdd vdd sky130_fd_sc_hd__buf_2
Vcode code 0 dc {code} pwl(0 {code} {tstep} {code} {tstep+100p} {code_step})
Bcode0 c0 0 v={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.005))
Bcode1 c1 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.005))
Bcode2 c2 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.005))
Bcode3 c3 0 v={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.005))
Bcode4 c4 0 v={vdd}*(floor(v(code)/16+0.01)-2*floor(v(code)/32+0.005))
Bcode5 c5 0 v={vdd}*(floor(v(code)/32+0.01)-2*floor(v(code)/64+0.005))
