* kohstep core ac bench
.include spice/kohstep.spice
.include spice/lna_bias.spice
.include spice/lna_buffer.spice
.include spice/lna_detector.spice
.include benches/fixture.spice

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* source and package
Vs src 0 dc 0 ac 2
Rs src p1 50 noisy=0
Xpackage p1 rfin vss bench_package

* high-gain step lines through kit buffers
XBh1 vdd vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 vss vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 vss vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 vss vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 vdd vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 vdd vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh7 vdd vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBh9 vss vss vss vdd vdd den sky130_fd_sc_hd__buf_2

* macro and mixer-input load
X1 vdd vss rfin out detp detn ghg g9 g18 ghg g9 g18 bypl bypb brk ben buf den kohstep
Xload out load detp detn bench_load

.control
set num_threads=1

* sweep the high-gain step
op
let vcore = v(x1.core_out)
echo "core_out_v = $&vcore"
ac lin 69 170e6 850e6
let gain = db(v(load))
let s11 = db(v(p1)-1)
let gmin = vecmin(gain)
let sw = vecmax(s11)
echo "hg_gain_min_db = $&gmin"
echo "hg_s11_max_db = $&sw"
.endc
.end
