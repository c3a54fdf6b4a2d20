* Written for the fingers test: the same layout as fingers_a.spice, with the
* capacitors numbered, ordered and turned as another extraction writes them,
* and one value differing in its sixth digit.

.subckt pair vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 vss out 1.25001f $ **FLOATING
C1 in vdd 0.1f
C2 out in 0.5f
.ends
