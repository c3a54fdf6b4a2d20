* kohstep output buffer
.subckt lna_buffer vdd vss core_out out ibuf buf_en

* enable inverter
XMenp en_b buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates only
XMenn en_b buf_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two small gates only

* mirror the bias current
XMref ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 2 um finger, the sink's unit
XMoff ibuf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 100 uA and holds the mirror off
XRsink ibuf sink_gate vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 20k with Csink filters the reference noise
XCsink sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, pole near 1.6 MHz
XMsink out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.25 nf=44 ad=12.76 as=13.34 pd=100.8 ps=105.3 $ 44 units give 4.4 mA

* bias the gate at vdd
XMbias bias en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 450 ohm, part of the gate recovery
XRgate bias gate vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2k, so a step of core_out leaves the gate within 11 ns
XMgoff gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, adds little gate capacitance

* couple from the core
XCc coupled core_out sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, 0.2 dB loss into the follower gate
Cc_bottom_est core_out vss 92f $ bottom plate estimate, 2 percent of the coupling

* damp the follower input above the band
XRseries coupled gate vss sky130_fd_pr__res_high_po w=16 l=0.5 $ 37 ohm cuts the negative input conductance at 10 GHz to a quarter

* follower in deep n-well, body on source
XMf vdd gate out out sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 $ gm near 50 mS at 4.4 mA, L=0.18 halves gds against 0.15
Cwell_est out vdd 60f $ p-well to deep n-well estimate
.ends lna_buffer
