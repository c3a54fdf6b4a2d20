* kohstep test detector
.subckt lna_detector vdd vss out detp detn idet det_en brk

* enable inverter
XMenp en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
XMenn en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two small gates

* take the bias current
XMsw idet det_en nbias vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide, since its source sits near 0.75 V and its gate sees only 1.62 V at ss_cold
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ moderate inversion keeps the pin low
XMoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds every mirror off

* mirror into the PMOS rail
XMfeed pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 50 uA, same as the reference
XPdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ unit for the PMOS sources
XPoff pbias det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the PMOS sources off

* bias the gain stages
XPcs ncs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA into the gain-stage replica
XMcs ncs ncs vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the gain stage, a quarter of its current
XCcs ncs vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, grounds the clamps at 500 MHz, bottom plate on vss

* signal gain stage
XCsig out sig_gate sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 fF, ten times the stage input
Csig_bottom_est sig_gate vss 3f $ bottom plate estimate
XRsig ncs sig_gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, corner near 20 MHz
XMsig sig_drain sig_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ six fingers, about 240 uA at tt, wide for a low overdrive
XRLsig vdd sig_drain vss sky130_fd_pr__res_high_po w=1.41 l=13.5 $ about 3.4 kohm, gain near 4.9 at 500 MHz with the drain near 1 V
XMsig_clamp sig_gate hold ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ near 1 kohm, settles a kick within a ns

* replica gain stage
XCref vss ref_gate sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ matches the signal coupling
Cref_bottom_est ref_gate vss 3f $ bottom plate estimate
XRref ncs ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches the signal bias resistor
XMrefcs ref_drain ref_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ matches the signal stage
XRLref vdd ref_drain vss sky130_fd_pr__res_high_po w=1.41 l=13.5 $ matches the signal load
XMref_clamp ref_gate hold ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches the signal clamp

* peak detectors
XMsig_peak vdd sig_drain sig_hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for a low Vgs, so the bleed below it stays saturated at ss_hot
XCsig_hold sig_hold vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF, bottom plate on vss
XMsig_bleed sig_hold nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, droops 3 mV a microsecond
XMsig_reset sig_hold hold sig_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMsig_sink sig_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 10 uA clears a kick within the hold time
XMref_peak vdd ref_drain ref_hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the signal peak device
XCref_hold ref_hold vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ matches the signal hold
XMref_bleed ref_hold nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the signal bleed
XMref_reset ref_hold hold ref_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMref_sink ref_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the signal reset sink

* pin followers, each in its own n-well
XPdetp vss sig_hold detp detp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for a low source-gate drop
XPdetp_src detp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 100 uA, 20 ns into 20 pF
XPdetn vss ref_hold detn detn sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches DETP
XPdetn_src detn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches DETP
XMdetp_off detp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties 20 pF in a few us, no load when on
XMdetn_off detn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches DETP

* stretch the break into the hold
XMbrkp brk_b brk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMbrkn brk_b brk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
XPcharge delay brk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fills the timing capacitor in a few ns
XCdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, bottom plate on vss
XRdelay delay delay_low vss sky130_fd_pr__res_high_po w=0.35 l=230 $ about 250 kohm, 200 ns to the trip point
XMdrain delay_low brk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XPtrip hold_b delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the current on the slow ramp
XMtrip hold_b delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current on the slow ramp
XPhold hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clamps and resets
XMhold hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clamps and resets
.ends lna_detector
