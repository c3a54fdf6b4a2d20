* kohstep bias reference
.subckt lna_bias vdd vss bias_en vcas ibp ibuf idet

* enable
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off state: PMOS gates high, NMOS gates low
XMoff_p pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off
XMoff_n ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* constant-gm core
XMp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ 50 uA, short L because the long PMOS needs 1.2 V of Vsg
XMp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XMn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same L and density as the input devices, so gm tracks
XMn2a pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units: K of 4
XMn2b pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2c pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2d pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=8 $ sets gm of the unit to about 1/Rs

* start-up without an enable edge
* The sense inverter turns Mst on whenever ng sits near ground with the enable high,
* so a supply ramp or dip with bias_en already high still starts the loop.
XMsu_p su ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up of the sense node
XMsu_n su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases once ng passes threshold
XMst pg su st vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down
XMst_en st bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: replica Vgs plus a drop for the input device
XMpc vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ 50 uA
XRc vcn vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ Vds of the input device
XMnc vcas vcas vcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica with its body effect
XCvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ AC ground for the cascode gate
Cvc_bp vcas vss 16f $ estimate: bottom plate

* core load reference sink
XMnp ibp ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA
XMnp2 ibp ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit: 100 uA

* buffer and detector references
XMpb1 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ 2 x 50 uA
XMpb2 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XMpd idet pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ 50 uA
.ends lna_bias
