* Magic-style extraction of a 1:3 mirror whose reference finger has a stripe of its own
.subckt mirror vss in out
X0 out gate tail vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=1.5
X1 tail gate out vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=1.5
X2 out gate tail vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=1.5
X3 in in ref vss sky130_fd_pr__nfet_01v8 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=1.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=18 l=1.5
R0 in gate 10k
.ends mirror
