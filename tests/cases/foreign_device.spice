* a tap switch pair with a low-Vt pfet and a stray extra-high resistor among allowed devices
.subckt switch_pair vdd vss tap out gate gate_b
XN out gate tap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP out gate_b tap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR tap vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XC out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cwire_out out vss 5f
.ends switch_pair
