* kohstep operating point bench
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* source and package
Vs src 0 dc 0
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

* run the three amplifying steps
* Device parameters come from show, which lists every MOS of the circuit, so a
* device that the schematic lacks is missing from the listing instead of
* voiding the run. Instance names are cut to 21 characters there.
foreach st 0 1 2
  if $st = 1
    alterparam ghg=0
    alterparam g9=1
  end
  if $st = 2
    alterparam g9=0
    alterparam g18=1
  end
  reset
  op
  echo "op_step = $st"
  echo "core_out_{$st}_v = $&v(x1.core_out)"
  echo "out_{$st}_v = $&v(out)"
  echo "vrl_{$st}_v = $&v(x1.xcore.vrl)"
  show m : vds vdsat gm id
end
.endc
.end
