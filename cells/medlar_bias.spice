.subckt medlar_bias vdd vss ibias i_tail i_amp i_comp i_sink i_dac i_dac_sink pd pd_b nbias vdd_up anode gate

* NFET MIRROR
* Units of W = 16, L = 8 carry 10 uA each. The long channels hold the 1/f noise down, since
* i_tail is multiplied by 22.5 in the input stage and reaches the shaper unfiltered below 1 MHz.
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 20 uA from the bench
XMleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 20 uA into the pfet reference
XMamp i_amp nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 10 uA sunk
XMdac_sink i_dac_sink nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA out of the bottom of the DAC string

* PFET REFERENCE
* The diode is taken at the cascode drain, so the reference device sits at the same low Vsd as
* the outputs.
XMpref pref_source pbias vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; four 5 uA units of W = 20, L = 5
XMpref_cas pbias pcas pref_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* CASCODE BIAS
* A pfet Vtp of up to 1.2 V at ss_cold leaves no room for an nfet sink under pcas, which can sit
* at 0.13 V. A resistor to vss sets the diode current instead, and pcas still follows vdd.
XMcas_bias pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long and narrow, a cascode Vsg plus about 0.3 V
XRcas pcas cas_foot vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kOhm, 2 to 4 uA

* PFET OUTPUTS
XMtail tail_source pbias vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 20 uA
XMtail_cas i_tail pcas tail_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMcomp comp_source pbias vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 10 uA
XMcomp_cas i_comp pcas comp_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMsink sink_source pbias vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 10 uA
XMsink_cas i_sink pcas sink_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* DAC CURRENT
* No cascode, because the pin rises to 1.32 V at vdd = 1.62 V. One 100 um2 unit gives a sigma
* near 0.85% for the whole chain. Larger pfet units would slow pbias past the 1 us budget.
XMdac i_dac pbias vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 5 uA

* POWER-DOWN
* The reference diode stays on the pin, and the other mirror gates take the line behind a
* transmission gate, which only charges the line's 15 pF.
XSline_n ibias pd_b nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSline_p ibias pd nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSline_off nbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSpbias_off pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XScas cas_foot pd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.3 kOhm under XRcas
* The header is 0.35 um long because a 0.15 um device of the same width leaked 1.4 uA at ff_hot.
XSheader vdd_up pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; under 0.2 kOhm, 14 uA into the pull-ups
XSgate gate pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; M1 off against the held anode
* The outputs into diode loads are clamped too. Left to decay, each diode's gate charge leaks
* away in subthreshold and its mirror multiplies that current, 20 times in the input stage's
* amplifier, which kept 0.6 uA flowing 10 us after entry at tt.
XSamp_off i_amp pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XScomp_off i_comp pd vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSsink_off i_sink pd vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ANODE HOLD
* In power-down the anode joins a diode-connected lvt device, so dark counts and a flash hold it
* at 0.17 to 0.36 V (1e6 counts a second) with no current from either pin. The reference pin keeps
* only XMref, which takes the 20 uA of a host that leaves its reference on.
XShold_anode anode pd hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhold hold hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1000 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08 ; W/L of 2000 for a low level at microamps

* WIRING
Cwire_ibias ibias vss 10f
Cwire_pbias pbias vss 20f
Cwire_pcas pcas vss 10f
Cwire_nbias nbias vss 30f

.ends medlar_bias
