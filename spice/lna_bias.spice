* kohstep bias reference
.subckt lna_bias vdd vss bias_en vcas ibp ibuf idet

* enable
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off state: PMOS gates high, NMOS gates and the cascode gate low
XMoff_p pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_n ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_c vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_w vcw en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror
* Long devices, because at L = 0.15 the two sides' different drain voltages moved
* the mirror ratio from 1.15 at tt to 0.83 at ss_cold and took the loop with it.
XMp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48 $ wide, so Vsg stays near 1.2 V at ss_cold
XMp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48

* constant-gm core
* The cascodes hold both sides' drains at the same Vds at every supply, so DIBL
* does not move K. The units are long and wide because the loop holds only about
* 50 mV across Rs: short 1.75 um units spread the core current from 3.7 to
* 8.0 mA over 20 mismatch samples at tt.
XMc1 ng vcw nd vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMn1 nd ng vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72 $ reference unit, about 28 uA at tt
XMc2a pg vcw nk vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMc2b pg vcw nk vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMc2c pg vcw nk vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMc2d pg vcw nk vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMn2a nk ng ns vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72 $ four units: K of 4
XMn2b nk ng ns vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72
XMn2c nk ng ns vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72
XMn2d nk ng ns vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72
XRs ns vss vss sky130_fd_pr__res_high_po w=5.73 l=29 $ about 2.1k, wide for matching

* start-up without an enable edge
* The sense inverter watches vcw, which is high only while current flows, and turns
* Mst on whenever vcw sits near ground with the enable high, so a supply ramp or dip
* with bias_en already high still starts the loop.
XMsu_p su vcw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up of the sense node
XMsu_n su vcw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases once vcw passes threshold
XMst pg su st vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down
XMst_en st bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate of the reference
XMpw vcw pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMnw vcw vcw vcn vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08
XRc vcn vss vss sky130_fd_pr__res_high_po w=1.41 l=100
XCvw vcw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ AC ground for the cascode gate
Cvw_bp vcw vss 16f $ estimate: bottom plate

* core cascode gate from replicas of M1 and M4
* Mv carries about M1's current per finger, and the divider sets vcas at about
* 1.45 times its Vgs. Mw, an M4 replica, sits between them, so Mv sees M1's Vds
* and vcas follows the level that the self-bias loop gives core_out.
XMpc_1 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48 $ three units, about 90 uA at tt
XMpc_2 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMpc_3 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMw vcas vcas nvw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMv nvw nvg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRv_1 vcas nvg vss sky130_fd_pr__res_high_po w=1.41 l=80
XRv_2 nvg vss vss sky130_fd_pr__res_high_po w=1.41 l=181
* The replicas' noise on vcas reached the output through M4 and cost 0.25 dB
* of NF at ss_hot with 0.8 pF, so vcas carries 5.4 pF.
XCvc_1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvc_2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvc_3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cvc_bp vcas vss 48f $ estimate: bottom plates

* core load reference sink
XMnp1 ibp ng vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72
XMnp2 ibp ng vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72 $ two units

* buffer and detector references
XMpb1 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48 $ four units
XMpb2 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMpb3 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMpb4 ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
XMpd1 idet pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48 $ two units
XMpd2 idet pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=50.32 ps=75.48
.ends lna_bias
