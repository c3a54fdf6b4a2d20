* kohstep LNA core
.subckt lna_core vdd vss rfin core_out out vcas ibp g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk

* antenna node held at 0 V DC
XRdc rfin vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 10k, noise under 0.02 dB

* damp the antenna node above the band
* About 100 ohm on 0.2 pF keeps K above 1 near 6 GHz in high gain and costs
* under 0.1 dB of NF at 500 MHz.
XRdmp rfin dmp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XCdmp_1 dmp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* damped supply decoupling
* The 1 nH supply bond wire rings with the core's own supply capacitance near
* 4 GHz and took Rollet K under 1 in high gain at 1.98 V and -40 C. About
* 25 ohm in series with 3.6 pF damps that resonance without touching the band.
XRdd_1 vdd ddm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdd_2 vdd ddm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdd_3 vdd ddm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdd_4 vdd ddm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XCdd_1 ddm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdd_2 ddm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* step line inverters
XIhg_p g_hg_b g_hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIhg_n g_hg_b g_hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI9_p g_m9_b g_m9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI9_n g_m9_b g_m9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI18_p g_m18_b g_m18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI18_n g_m18_b g_m18 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shared gate bias from core_out
XRt core_out vb vss sky130_fd_pr__res_high_po w=1.41 l=3 $ 700 ohm, charges Cg1 in about 25 ns
XRb vb vss vss sky130_fd_pr__res_high_po w=1.41 l=26.2 $ 6.3k, vb at 0.90 of core_out

* Every gate resistor hangs on vb itself, and a gate outside its step is
* grounded at the gate. A series switch from vb sits near 0.83 V at ss_cold,
* where neither an NMOS nor a PMOS turns on, and the loop then crawled for
* microseconds after each make.

* high-gain input device
XCg1_1 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_2 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_3 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_4 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_5 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_6 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_7 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_8 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_9 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_10 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg1_11 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRg1 vb g1 vss sky130_fd_pr__res_high_po w=0.35 l=480 $ 450k puts the self-bias loop's crossover near 0.7 MHz at tt, under the pole of core_out's coupling capacitors
XSoff1 g1 g_hg_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 800 ohm, M1 off 20 ns into the break and after Mhold has taken over
XTn1 vb wn1 g1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ shorts Rg1 in the window, wide because both ends sit near vb
XTp1 vb wc1 g1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4 $ gm near 105 mS at 8.8 mA

* 9 dB input device behind its divider
* The divider units are 10 by 10 um (0.21 pF). Its switch opens in the other
* steps, so an idle divider does not load the input.
XSd9 rfin g_m9 t9 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ connects the divider only in its step
XRd9 t9 vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ holds the open switch at 0 V
XC9a_1 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_2 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_3 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_4 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_5 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_6 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_7 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_8 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_9 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_10 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_11 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_12 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_13 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_14 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9a_15 t9 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_1 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_3 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_4 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_5 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_6 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_7 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_8 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_9 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_10 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_11 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_12 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_13 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9b_14 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRg2 vb g2 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 930k on the divider, crossover near 0.9 MHz at tt
XSoff2 g2 g_m9_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the divider in about 10 ns
XTn2 vb wn2 g2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ half of M1's, for a third of its gate capacitance
XTp2 vb wc2 g2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2 d1 g2 vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4 $ M1's size, so every step runs at M1's current density

* 18 dB input device behind its divider
XSd18 rfin g_m18 t18 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ connects the divider only in its step
XRd18 t18 vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ holds the open switch at 0 V
XC18a_1 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18a_2 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18a_3 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18a_4 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18a_5 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18a_6 t18 g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_1 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_2 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_4 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_5 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_6 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_7 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_8 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_9 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_10 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_11 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_12 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC18b_13 g3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRg3 vb g3 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 930k on the divider, crossover near 1.2 MHz at tt
XSoff3 g3 g_m18_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn3 vb wn3 g3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTp3 vb wc3 g3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM3 d1 g3 vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4 $ M1's size, so every step runs at M1's current density

* settling window after each make
* Both timers are charged through the break. The hold timer lets Mhold go
* over about 150 ns after the make, while the window, a sharp copy of the
* slower timer, still shorts the gate resistors so the new gate follows vb
* closely. The window ends about 350 ns after the make.
XIbrk_p brk_b brk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbrk_n brk_b brk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPst stretch brk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRst stretch vss vss sky130_fd_pr__res_high_po w=0.35 l=350 $ about 330k with Cst, 330 ns
XCst stretch vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XPrl release brk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ Mhold on within 2 ns of the break
XRrl release vss vss sky130_fd_pr__res_high_po w=0.35 l=160 $ about 150k with Crl, 150 ns
XCrl release vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XIw1_p window_b stretch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the current on the slow ramp
XIw1_n window_b stretch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIw2_p window window_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIw2_n window window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window of the step that is made
* Each gate's window switch opens only in its own step, so the gates of the
* other steps stay on ground through their off switches.
XWhg_pa wc1 window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhg_pb wc1 g_hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhg_na wc1 window wm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhg_nb wm1 g_hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhg_ip wn1 wc1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWhg_in wn1 wc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9_pa wc2 window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9_pb wc2 g_m9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9_na wc2 window wm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9_nb wm2 g_m9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9_ip wn2 wc2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW9_in wn2 wc2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW18_pa wc3 window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW18_pb wc3 g_m18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW18_na wc3 window wm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW18_nb wm3 g_m18 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW18_ip wn3 wc3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW18_in wn3 wc3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load holder for the break
* With no input device on, the load current would drive core_out to a rail
* within nanoseconds. Mhold, self-biased from core_out through its own fast
* divider, is switched in by its source through the break and let go by the
* hold timer, so the loop hands the current to the new device.
XRth core_out hold_gate vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9k
XRbh hold_gate vss vss sky130_fd_pr__res_high_po w=1.41 l=530 $ 0.93 of core_out, a little above vb to cover its source switch
XMhold d1 hold_gate hold_source vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4 $ M1's size, so it takes the whole current at vb
XShold hold_source release vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.9 pd=105.8 ps=116.4 $ a few ohms at 9 mA

* shared cascode
XM4 core_out vcas d1 vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87.0 as=88.45 pd=634.8 ps=645.38

* PMOS load mirrored from the reference
XRdp vdd spd vss sky130_fd_pr__res_high_po w=1.41 l=20 $ degeneration of the diode, ratio of the load
XMpd ibp ibp spd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.45 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ same length as the load
XRdl1 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8 $ degeneration cuts the load noise
XRdl2 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRdl3 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRdl4 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRpf ibp pgl vss sky130_fd_pr__res_high_po w=1.41 l=20 $ 5k with Cpg filters the reference noise above 6 MHz and restarts the load in 25 ns
XMpl core_out pgl spl vdd sky130_fd_pr__pfet_01v8 w=1080 l=0.45 nf=216 ad=156.6 as=158.05 pd=1142.64 ps=1153.22 $ L=0.45 gives about 830 ohm, with the cascoded input about 600 ohm against RL's 243
XCpg_1 vdd pgl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCpg_2 vdd pgl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCpg_3 vdd pgl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* load off in bypass
XSbyp pgl byp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load resistor to its AC ground
XRL core_out vrl vss sky130_fd_pr__res_high_po w=5.73 l=3.0 $ 243 ohm
XCvrl_1 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_2 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_3 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_4 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_5 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_6 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_7 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_8 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_9 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_10 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_11 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_12 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_13 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_14 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_15 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_16 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_17 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_18 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_19 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_20 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_21 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvrl_22 vrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vrl replica
* A 1/24 copy of the load and the input stack, self-biased from its own drain
* through vb's divider ratio, holds vrl at core_out's DC level through about
* 200 ohm. core_out's DC resistance then falls to about RL, which lowers the
* self-bias loop's gain and lifts its second pole.
XRrd_1 vdd srd1 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 $ six load degeneration units in series, 24 times the load's
XRrd_2 srd1 srd2 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRrd_3 srd2 srd3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRrd_4 srd3 srd4 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRrd_5 srd4 srd5 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRrd_6 srd5 srd vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XMrp vrl pgl srd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.45 nf=9 ad=6.525 as=7.975 pd=47.61 ps=58.19 $ 9 of the load's 216 fingers
XMr4 vrl vcas rd1 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=3.625 as=4.35 pd=26.45 ps=31.74 $ 5 of the cascode's 120 fingers
XMr1 rd1 rg vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=3.625 as=4.35 pd=26.45 ps=31.74 $ 5 of M1's 120 fingers
XRtr vrl rg vss sky130_fd_pr__res_high_po w=1.41 l=3
XRbr rg vss vss sky130_fd_pr__res_high_po w=1.41 l=26.2

* feedback bank, DC-blocked so its switches sit at 0 V
* Each resistor is a parallel group of one 1.5 kohm unit (5, 10 and 16 units),
* so the bank's ratios are unit counts.
XCfb_1 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_2 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_3 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_4 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_5 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_6 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_7 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_8 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_9 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_10 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_11 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_12 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_13 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_14 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_15 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfb_16 core_out nfb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRnfb nfb vss vss sky130_fd_pr__res_high_po w=1.41 l=80 $ DC path with every switch open
XRf_hg_1 nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_hg_2 nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_hg_3 nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_hg_4 nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_hg_5 nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XSf_hg mhg f_hg rfin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRf_9_1 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_2 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_3 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_4 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_5 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_6 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_7 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_8 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_9 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_9_10 nfb m9 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XSf_9 m9 f_m9 rfin vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRf_18_1 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_2 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_3 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_4 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_5 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_6 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_7 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_8 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_9 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_10 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_11 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_12 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_13 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_14 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_15 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XRf_18_16 nfb m18 vss sky130_fd_pr__res_high_po w=1.41 l=5.4
XSf_18 m18 f_m18 rfin vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06

* passive bypass
XRbs rfin mbs vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XSbs mbs byp vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06
XRbt rfin mbt vss sky130_fd_pr__res_high_po w=5.73 l=0.9
XSbt mbt byp out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06
.ends lna_core
