* kohstep LNA core
.subckt lna_core vdd vss rfin core_out out vcas ibp g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk

* antenna node held at 0 V DC
XRdc rfin vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 10k, noise under 0.02 dB
Cw_rfin rfin vss 50f $ estimate: wire

* step line inverters
XIhg_p g_hg_b g_hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIhg_n g_hg_b g_hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI9_p g_m9_b g_m9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI9_n g_m9_b g_m9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI18_p g_m18_b g_m18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI18_n g_m18_b g_m18 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shared gate bias from core_out
XRt core_out vb vss sky130_fd_pr__res_high_po w=1.41 l=3 $ 700 ohm, charges Cg1 in about 25 ns
XRb vb vss vss sky130_fd_pr__res_high_po w=1.41 l=24 $ 5.5k, vb at 0.89 of core_out

* high-gain input device
XCg1 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, ten times Cgs
Cg1_bp g1 vss 0.4p $ estimate: bottom plate
XRg1 s1 g1 vss sky130_fd_pr__res_high_po w=1.41 l=200 $ 46k makes the gate the dominant pole of the self-bias loop
XSon1 vb g_hg s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSoff1 g1 g_hg_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 800 ohm, M1 off 20 ns into the break and after Mhold has taken over
XTn1 s1 window g1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts Rg1 in the settling window
XTp1 s1 window_c g1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4 $ gm near 110 mS at 9 mA

* 9 dB input device behind its divider
XC9a rfin g2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC9b g2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRg2 s2 g2 vss sky130_fd_pr__res_high_po w=1.41 l=200 $ 46k makes the gate the dominant pole of the self-bias loop
XSon2 vb g_m9 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSoff2 s2 g_m9_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn2 s2 window g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp2 s2 window_c g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 d1 g2 vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.9 pd=317.4 ps=328

* 18 dB input device behind its divider
XC18a rfin g3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18b g3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRg3 s3 g3 vss sky130_fd_pr__res_high_po w=1.41 l=200 $ 46k makes the gate the dominant pole of the self-bias loop
XSon3 vb g_m18 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSoff3 s3 g_m18_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn3 s3 window g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp3 s3 window_c g3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 d1 g3 vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.8 as=23.2 pd=158.7 ps=169.3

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
XIw3_p window_c window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIw3_n window_c window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XM4 core_out vcas d1 vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4
Cw_d1 d1 vss 60f $ estimate: wire joining three drains

* PMOS load mirrored from the reference
XRdp vdd spd vss sky130_fd_pr__res_high_po w=1.41 l=20 $ degeneration of the diode, ratio of the load
XMpd ibp ibp spd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRdl1 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8 $ degeneration cuts the load noise
XRdl2 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRdl3 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRdl4 vdd spl vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRpf ibp pgl vss sky130_fd_pr__res_high_po w=1.41 l=20 $ 5k with Cpg filters the reference noise above 6 MHz and restarts the load in 25 ns
XMpl core_out pgl spl vdd sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=90 ad=52.2 as=53.4 pd=386.1 ps=394.7
Cw_ibp ibp vss 20f $ estimate: wire
XCpg vdd pgl sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, pole near 1.6 MHz
Cpg_bp pgl vss 0.1p $ estimate: bottom plate
* load off in bypass
XSbyp pgl byp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load resistor to its AC ground
XRL core_out vrl vss sky130_fd_pr__res_high_po w=5.73 l=2.0
XCvrl vrl vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 40 pF, AC ground from 170 MHz
Cw_out core_out vss 50f $ estimate: wire

* feedback bank, DC-blocked so its switches sit at 0 V
XCfb core_out nfb sky130_fd_pr__cap_mim_m3_1 w=120 l=120
Cfb_bp nfb vss 0.6p $ estimate: bottom plate
XRnfb nfb vss vss sky130_fd_pr__res_high_po w=1.41 l=80 $ DC path with every switch open
XRf_hg nfb mhg vss sky130_fd_pr__res_high_po w=1.41 l=0.8
XSf_hg mhg f_hg rfin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRf_9 nfb m9 vss sky130_fd_pr__res_high_po w=2.85 l=0.8
XSf_9 m9 f_m9 rfin vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRf_18 nfb m18 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XSf_18 m18 f_m18 rfin vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06

* passive bypass
XRbs rfin mbs vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XSbs mbs byp vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06
XRbt rfin mbt vss sky130_fd_pr__res_high_po w=5.73 l=0.9
XSbt mbt byp out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.48 ps=74.06
.ends lna_core
