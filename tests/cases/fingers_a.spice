* Written for the fingers test: a two-finger device and three capacitors in
* the order of one Magic extraction.

.subckt pair vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 in out 0.5f
C1 out vss 1.25f $ **FLOATING
C2 vdd in 0.1f
.ends
