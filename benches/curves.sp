* kohstep datasheet curves
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* source and package
Vs src 0 dc 0 ac 2
Rs src p1 50 noisy=0
Xpackage p1 rfin vss bench_package

* static control lines through kit buffers
XBh1 ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 g9_in vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 g18_in vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 byp_in vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 bypb_in vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 ben_in vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh7 buf_in vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBh9 vss vss vss vdd vdd den sky130_fd_sc_hd__buf_2
Vghg ghg_in 0 {ghg*vdd}
Vg9 g9_in 0 {g9*vdd}
Vg18 g18_in 0 {g18*vdd}
Vbyp byp_in 0 {byp*vdd}
Vbypb bypb_in 0 {(1-byp)*vdd}
Vben ben_in 0 {(1-byp)*vdd}
Vbuf buf_in 0 {(1-byp)*vdd}

* macro and mixer-input load
X1 vdd vss rfin out detp detn ghg g9 g18 ghg g9 g18 bypl bypb brk ben buf den kohstep
Xload out load detp detn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the high-gain noise figure
noise v(load) Vs dec 40 100e6 2e9
setplot noise1
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_psd)
wrdata curve_nf.txt nf_db
echo "curves: noise written"
* sweep the four steps
foreach st 0 1 2 3
  if $st = 1
    alterparam ghg=0
    alterparam g9=1
  end
  if $st = 2
    alterparam g9=0
    alterparam g18=1
  end
  if $st = 3
    alterparam g18=0
    alterparam byp=1
  end
  reset
  ac dec 40 50e6 3e9
  let s11_db = db(v(p1)-1)
  let gain_db = db(v(load))
  set curve_file = curve_step_{$st}.txt
  wrdata $curve_file gain_db s11_db
  echo "curves: step $st written"
end

echo "curve_sets = 5"
.endc
.end
