* kohstep core block for the model fit
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.param ghg=1 g9=0 g18=0 byp=0

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* static control lines through kit buffers
XBh1 ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 g9_in vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 g18_in vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 byp_in vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 bypb_in vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 ben_in vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
Vghg ghg_in 0 {ghg*vdd}
Vg9 g9_in 0 {g9*vdd}
Vg18 g18_in 0 {g18*vdd}
Vbyp byp_in 0 {byp*vdd}
Vbypb bypb_in 0 {(1-byp)*vdd}
Vben ben_in 0 {(1-byp)*vdd}

* core and its bias
Xbias vdd vss ben vcas ibp ibuf idet lna_bias
Xcore vdd vss rfin core_out out vcas ibp ghg g9 g18 ghg g9 g18 bypl bypb brk lna_core

* noiseless 50 ohm on the antenna node, taken out again in the fit
Vterm term 0 dc 0 ac 0
Rterm term rfin 50 noisy=0

* Out is held at the follower's level (0 V in bypass) through 1 H, so it is
* open at every frequency of the fit.
Vout out_dc 0 {(1-byp)*@OUT_LEVEL@}
Lout out_dc out 1

* test currents
I1 0 rfin dc 0 ac 0
I2 0 core_out dc 0 ac 0
I3 0 out dc 0 ac 0

.control
set num_threads=1

* three-port of each step, then its noise
foreach st 0 1 2 3
  alterparam ghg=0
  alterparam g9=0
  alterparam g18=0
  alterparam byp=0
  if $st = 0
    alterparam ghg=1
  end
  if $st = 1
    alterparam g9=1
  end
  if $st = 2
    alterparam g18=1
  end
  if $st = 3
    alterparam byp=1
  end
  reset
  op
  let core_level = v(core_out)
  echo "level: step $st core_out $&core_level"
  alter @I1[acmag] = 1
  ac lin 69 170e6 850e6
  wrdata core_{$st}_1.txt v(rfin) v(core_out) v(out) v(xcore.g1) v(xcore.g2) v(xcore.g3)
  alter @I1[acmag] = 0
  alter @I2[acmag] = 1
  ac lin 69 170e6 850e6
  wrdata core_{$st}_2.txt v(rfin) v(core_out) v(out) v(xcore.g1) v(xcore.g2) v(xcore.g3)
  alter @I2[acmag] = 0
  alter @I3[acmag] = 1
  ac lin 69 170e6 850e6
  wrdata core_{$st}_3.txt v(rfin) v(core_out) v(out) v(xcore.g1) v(xcore.g2) v(xcore.g3)
  alter @I3[acmag] = 0
  if $st < 3
    alter @Vterm[acmag] = 1
    noise v(core_out) Vterm lin 69 170e6 850e6
    setplot previous
    wrdata core_{$st}_noise.txt onoise_spectrum
    alter @Vterm[acmag] = 0
  end
end
echo "core: done"
.endc
.end
