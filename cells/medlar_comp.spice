.subckt medlar_comp vdd vss in thr out i_comp pd_b

* BIAS
* The nfet mirrors use 0.5 um fingers at 1 uA each, so their ratios are finger counts.
XMbias i_comp i_comp vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48 ; 10 uA from the bias tree
XMtail tail i_comp vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=40 ad=2.9 as=3.045 pd=31.6 ps=33.18 ; 40 uA, sets the pair gm for the 20 ns delay
XMpleg pbias i_comp vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48 ; 10 uA
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one 4 um finger of the fold sources
XMcleg cbias i_comp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74 ; 5 uA
XMcdiode cbias cbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak device puts the cascode gate low, 0.2 V left on the fold sources

* INPUT PAIR, FOLDED
* The folded cascode keeps the pair drains near vdd for headroom at a 1.3 V common mode,
* and the fold nodes barely move, so little charge kicks back onto thr.
XMin1 fold1 in tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 um2 keeps thr at 18 fF
XMin2 fold2 thr tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsrc1 fold1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 50 uA, more than the tail and hysteresis currents together
XMsrc2 fold2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMcas1 ga cbias fold1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; small drain load on gb
XMcas2 gb cbias fold2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMload1 ga ga vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 30 uA mirror, small for speed
XMload2 gb ga vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HYSTERESIS
* The output sinks I_h from the fold on the side that holds the present state, which
* puts the trips at +-I_h/gm of the pair. Five stages of four unit fingers in series give
* 4/5 uA. A single long device would not, because the threshold drops with length here.
XMhyst1 hsink i_comp hstack1 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMhyst2 hstack1 i_comp hstack2 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMhyst3 hstack2 i_comp hstack3 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMhyst4 hstack3 i_comp hstack4 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMhyst5 hstack4 i_comp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMsteer1 fold1 outb hsink vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
XMsteer2 fold2 out hsink vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XMout1p out gb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one kit inverter and the steering
XMout1n out gb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout2p outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only drives one switch
XMout2n outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
XMpd_gb gb pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; out low while the bias is off

* WIRING
Cwire_thr thr vss 2f
Cwire_gb gb vss 2f
Cwire_out out vss 5f

.ends medlar_comp
