* medlar_channel: the five analog blocks, the calibration logic and the kit cells between them
.include medlar_bias.spice
.include medlar_rcg.spice
.include medlar_shaper.spice
.include medlar_comp.spice
.include medlar_dac.spice
.include medlar_decap.spice

.subckt medlar_channel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault

* ANALOG PATH
xbias vdd vss ibias i_tail i_amp i_comp i_sink i_dac i_dac_sink pd_core pd_b nbias vdd_up anode gate medlar_bias
xrcg vdd vss anode drain gate gate i_tail i_amp medlar_rcg
xshaper vdd vss drain shaped replica i_sink vdd_up medlar_shaper
xcomp vdd vss shaped thr comp_out i_comp pd_b medlar_comp
xdac vdd vss i_dac i_dac_sink replica nbias d0 d1 d2 d3 d4 d5 thr vdd_up medlar_dac
xpd_b pd_core vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_2
Cwire_shaped shaped vss 20f
Cwire_drain drain vss 30f

* DECOUPLING
xdecap vdd vss medlar_decap

* HIT OUTPUT
* hit is passed only while cal_done is high, so votes, power-down and wake never reach the pin.
* pd blocks it at once, because cal_done falls only after the logic's synchroniser while the
* analog blocks turn off at the pin's edge.
xhit_n comp_out vss vss vdd vdd hit_n sky130_fd_sc_hd__inv_1
xdone_n done_raw vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1
xhit_pin hit_n done_n pd_core vss vss vdd vdd hit sky130_fd_sc_hd__nor3_4
xhit_logic hit_n vss vss vdd vdd hit_sync_in sky130_fd_sc_hd__inv_1

* LOGIC INPUTS
* in_low equals in_high: with a gap the bridge passes x on each edge, and Icarus takes 0-x-1 as two edges.
xclk_in clk vss vss vdd vdd clk_core sky130_fd_sc_hd__buf_2
xrst_in rst_n vss vss vdd vdd rst_core sky130_fd_sc_hd__buf_1
xpd_in pd vss vss vdd vdd pd_core sky130_fd_sc_hd__buf_2
xcal_req_in cal_req vss vss vdd vdd cal_req_core sky130_fd_sc_hd__buf_1
.model cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
acal_in [cal_req_core pd_core hit_sync_in rst_core clk_core] [cal_req_d pd_d hit_d rst_d clk_d] cal_adc

* CALIBRATION LOGIC
* d_cosim maps vector bits most significant first: din = {cal_req, pd, hit, rst_n, clk},
* dout = {cal_fault, cal_done, code}.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/medlar_cal.vvp"] delay=100p
acal [cal_req_d pd_d hit_d rst_d clk_d] [fault_d done_d code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] cal_logic

* LOGIC OUTPUTS
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
acal_out [fault_d done_d code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] [fault_raw done_raw code5 code4 code3 code2 code1 code0] cal_dac
xcode0 code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xcode1 code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xcode2 code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xcode3 code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xcode4 code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xcode5 code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xdone done_raw vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xfault fault_raw vss vss vdd vdd cal_fault sky130_fd_sc_hd__buf_2
.ends medlar_channel
