* kohstep noise bench
.include spice/kohstep.spice
.include benches/fixture.spice

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* source and package
Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
Xpackage p1 rfin vss bench_package

* high-gain control lines through kit buffers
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

* run .noise around 500 MHz
noise v(load) Vs lin 3 490e6 510e6
setplot noise1
let f500 = frequency[1]
let inoise500 = inoise_spectrum[1]

* refer to a 50 ohm source at 290 K
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf500 = 10 * log10(1 + inoise500^2 / source_psd)
echo "noise: input noise $&inoise500 V/rtHz at $&f500 Hz"
if abs(f500 - 500e6) < 1 & inoise500 > 0
  echo "hg_nf_db = $&nf500"
end
.endc
.end
