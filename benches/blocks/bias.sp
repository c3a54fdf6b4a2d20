* lna_bias block testbench
.include spice/lna_bias.spice
.param ramp_us=1 bias_on=1 start=1

* supply through bond wires, the block's own current through Vblock
* With start=1 both ramps begin at the supply, for the operating point.
Vdd vdd_pin 0 pwl(0 {start*vdd} {ramp_us*1u} {vdd})
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n
Vblock vdd vdd_block 0

* enable through a kit buffer
* Its input follows the supply, so the bias gets no enable edge at power-up. After the
* first reading it goes low for 10 us and high again, as at a bypass to high-gain change.
Ven en_in 0 pwl(0 {start*vdd} {ramp_us*1u} {vdd} {ramp_us*1u+21u} {vdd} {ramp_us*1u+21.001u} {vdd*(1-bias_on)} {ramp_us*1u+31u} {vdd*(1-bias_on)} {ramp_us*1u+31.001u} {vdd})
XBen en_in vss vss vdd vdd ben sky130_fd_sc_hd__buf_2

* block and the loads of its outputs
X1 vdd_block vss ben vcas ibp ibuf idet lna_bias
Vibp ibp_load ibp 0
XRdp vdd spd vss sky130_fd_pr__res_high_po w=1.41 l=20 $ the core's load diode
XMpd ibp_load ibp_load spd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.45 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
Vibuf ibuf ibuf_load 0
XMbuf ibuf_load ibuf_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the buffer's XMref
Videt idet idet_load 0
XMdet idet_load idet_load vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ the detector's XMref
Cvcas vcas vss 0.6p $ estimate: M4's gate and wire

* probe a copy of the reference unit at its own node voltages
* The copy's drain current is the unit's current and its small-signal current is gm,
* so both read without device names, which signoff renumbers.
Egate probe_gate 0 x1.ng vss 1
Vgate_ac probe_g probe_gate dc 0 ac 1
Edrain probe_drain 0 x1.nd vss 1
Vprobe probe_drain probe_d 0
XMprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=7.99 as=8.99 pd=48.64 ps=54.72

* probe a copy of Rs at 0.1 V
Vrs rs_top 0 0.1
XRprobe rs_top 0 0 sky130_fd_pr__res_high_po w=5.73 l=29

.save i(Vblock) i(Vibp) i(Vibuf) i(Videt) i(Vprobe) i(Vrs) v(vdd) v(vcas) v(x1.ns) v(x1.nd)
.control
set num_threads=1

* operating point with the enable high
op
let unit_ua = 1e6 * i(Vprobe)
let rs_kohm = -1e-4 / i(Vrs)
let k_side_ua = 1e6 * v(x1.ns) / (rs_kohm * 1e3)
let ibp_ua = 1e6 * i(Vibp)
let ibuf_ua = 1e6 * i(Vibuf)
let idet_ua = 1e6 * i(Videt)
let block_ua = 1e6 * i(Vblock)
let vcas_v = v(vcas)
let unit_vds_v = v(x1.nd)
echo "ref_current_ua = $&unit_ua"
echo "k_side_current_ua = $&k_side_ua"
echo "rs_kohm = $&rs_kohm"
echo "ibp_ua = $&ibp_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "idet_ua = $&idet_ua"
echo "block_current_ua = $&block_ua"
echo "vcas_v = $&vcas_v"
echo "unit_vds_v = $&unit_vds_v"
set rs_value = "$&rs_kohm"
set unit_op = "$&unit_ua"
set ibp_op = "$&ibp_ua"

* headroom of every reference device, Vds minus Vdsat (device names: --schematic only)
* The ibp sink prints apart, because the core's load diode sets its drain.
let margin = vector(10)
let margin[0] = abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[1] = abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let margin[2] = abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let margin[3] = abs(@m.x1.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpb1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[4] = abs(@m.x1.xmpd1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpd1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[5] = @m.x1.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let margin[6] = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let margin[7] = @m.x1.xmc2a.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmc2a.msky130_fd_pr__nfet_01v8[vdsat]
let margin[8] = @m.x1.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
let margin[9] = @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_min = vecmin(margin)
echo "headroom_min_v = $&margin_min"
let sink_margin = @m.x1.xmnp1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmnp1.msky130_fd_pr__nfet_01v8[vdsat]
echo "ibp_sink_headroom_v = $&sink_margin"

* gm of the unit from the probe at 1 kHz
ac lin 1 1e3 1e3
let gm_ms = 1e3 * real(i(Vprobe))
let gm_rs = gm_ms * $rs_value
echo "ref_gm_ms = $&gm_ms"
echo "ref_gm_rs = $&gm_rs"

* start-up: four supply ramps, each with a re-enable after 10 us off
set ratio = 10
set least_ibp = 1e3
set most_off = 0
foreach r 1 10 100 1000
  alterparam ramp_us = $r
  alterparam start = 0
  reset
  let t_end = $r * 1e-6 + 52e-6
  let t_max = $r * 1e-8
  if t_max > 0.1e-6
    let t_max = 0.1e-6
  end
  tran 10n $&t_end 0 $&t_max
  let from = $r * 1e-6 + 19e-6
  let to = from + 1e-6
  meas tran unit_ramp avg i(Vprobe) from=$&from to=$&to
  meas tran ibp_ramp avg i(Vibp) from=$&from to=$&to
  let from = $r * 1e-6 + 30e-6
  let to = from + 1e-6
  meas tran block_off avg i(Vblock) from=$&from to=$&to
  meas tran ibp_off avg i(Vibp) from=$&from to=$&to
  let from = $r * 1e-6 + 50e-6
  let to = from + 1e-6
  meas tran unit_make avg i(Vprobe) from=$&from to=$&to
  meas tran ibp_make avg i(Vibp) from=$&from to=$&to
  let event = vector(4)
  let event[0] = 1e6 * unit_ramp / $unit_op
  let event[1] = 1e6 * unit_make / $unit_op
  let event[2] = 1e6 * ibp_ramp / $ibp_op
  let event[3] = 1e6 * ibp_make / $ibp_op
  let least = vecmin(event)
  let ibp_least = 1e6 * min(ibp_ramp, ibp_make)
  let off_ua = 1e6 * (block_off + ibp_off)
  echo "ramp_{$r}us_least_ratio = $&least"
  echo "ramp_{$r}us_off_ua = $&off_ua"
  if least < $ratio
    set ratio = "$&least"
  end
  if ibp_least < $least_ibp
    set least_ibp = "$&ibp_least"
  end
  if off_ua > $most_off
    set most_off = "$&off_ua"
  end
end
echo "startup_least_ratio = $ratio"
echo "startup_least_ibp_ua = $least_ibp"
echo "off_current_ua = $most_off"
.endc
.end
