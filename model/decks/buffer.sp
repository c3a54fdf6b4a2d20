* kohstep buffer block for the model fit
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @ROOT@/benches/fixture.spice

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* enabled: the follower drives the mixer-input load, the detector and the out wire
XBh6 vdd vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh7 vdd vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBh9 vss vss vss vdd vdd den sky130_fd_sc_hd__buf_2
Xbias vdd vss ben vcas ibp ibuf idet lna_bias
Vc core_out 0 dc @CORE_LEVEL@ ac 1
Xbuffer vdd vss core_out out ibuf buf lna_buffer
Xdetector vdd vss out detp detn idet den brk lna_detector
Cw_out out vss @CW_OUT@
Xload out load detp detn bench_load

* Disabled as in bypass, on its own supply so that the enabled copy does not
* reach it. Out is held at 0 V through 1 H and the mixer-input load is left
* off, since the model's bench connects it.
Vdd2 vdd2_pin 0 {vdd}
Lvdd2 vdd2_pin vdd2 1n
Lvss2 vss2 0 0.3n
XBo6 vss2 vss2 vss2 vdd2 vdd2 off sky130_fd_sc_hd__buf_2
Xbias2 vdd2 vss2 off vcas2 ibp2 ibuf2 idet2 lna_bias
Vc2 core_out2 0 dc 0 ac 0
Xbuffer2 vdd2 vss2 core_out2 out2 ibuf2 off lna_buffer
Xdetector2 vdd2 vss2 out2 detp2 detn2 idet2 off off lna_detector
Cw_out2 out2 vss2 @CW_OUT@
Rdetp2 detp2 0 10meg
Rdetn2 detn2 0 10meg
Lhold2 out2 0 1
Ioff 0 out2 dc 0 ac 1

.control
set num_threads=1
op
let out_level = v(out)
echo "level: buffer out $&out_level"
ac lin 69 170e6 850e6
wrdata buffer_ac.txt v(out) i(Vc) v(out2)
noise v(out) Vc lin 3 490e6 510e6
setplot previous
wrdata buffer_noise.txt onoise_spectrum
echo "buffer: done"
.endc
.end
