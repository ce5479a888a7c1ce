* medlar_channel: the five analog blocks, the calibration logic and the kit cells between them
.include medlar_bias.spice
.include medlar_rcg.spice
.include medlar_shaper.spice
.include medlar_comp.spice
.include medlar_dac.spice

.subckt medlar_channel vdd vss anode ibias clk rst_n hit cal_done cal_fault

* ANALOG PATH
xbias vdd vss ibias i_tail i_amp i_comp i_sink i_dac medlar_bias
xrcg vdd vss anode drain gate gate i_tail i_amp medlar_rcg
xshaper vdd vss drain shaped i_sink medlar_shaper
xcomp vdd vss shaped thr comp_out i_comp medlar_comp
xdac vdd vss i_dac d0 d1 d2 d3 d4 d5 thr medlar_dac
Cwire_shaped shaped vss 20f
Cwire_drain drain vss 30f

* HIT OUTPUT
xhit_n comp_out hit_n vss vss vdd vdd sky130_fd_sc_hd__inv_1
xhit_pin hit_n hit vss vss vdd vdd sky130_fd_sc_hd__inv_4
xhit_logic hit_n hit_sync_in vss vss vdd vdd sky130_fd_sc_hd__inv_1

* LOGIC INPUTS
xclk_in clk clk_core vss vss vdd vdd sky130_fd_sc_hd__buf_2
xrst_in rst_n rst_core vss vss vdd vdd sky130_fd_sc_hd__buf_1
.model cal_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
acal_in [clk_core rst_core hit_sync_in] [clk_d rst_d hit_d] cal_adc

* CALIBRATION LOGIC
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/medlar_cal_cosim.vvp"]
acal [clk_d rst_d hit_d] [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 done_d fault_d] null cal_logic

* LOGIC OUTPUTS
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
acal_out [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 done_d fault_d] [code0 code1 code2 code3 code4 code5 done_raw fault_raw] cal_dac
xcode0 code0 d0 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode1 code1 d1 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode2 code2 d2 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode3 code3 d3 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode4 code4 d4 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xcode5 code5 d5 vss vss vdd vdd sky130_fd_sc_hd__buf_2
xdone done_raw cal_done vss vss vdd vdd sky130_fd_sc_hd__buf_2
xfault fault_raw cal_fault vss vss vdd vdd sky130_fd_sc_hd__buf_2
.ends medlar_channel
