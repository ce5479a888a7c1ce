.subckt medlar_decap vdd vss

* SUPPLY DECOUPLING
* Eight thin-oxide gates of 3200 um2, about 215 pF in all. Without them the logic's clock edges
* bounce vss by 66 mV behind the package, and shaped and thr follow it unequally.
* L = 8 keeps each finger's channel resistance near 260 Ohm, which damps the package resonance.
XC1 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC2 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC3 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC4 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC5 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC6 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC7 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420
XC8 vss vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=400 nf=40 ad=58 as=58 pd=420 ps=420

.ends medlar_decap
