* kohstep core block two tones for the model fit
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.param level=-30 ghg=1 g9=0 g18=0

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* static control lines through kit buffers
XBh1 ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 g9_in vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 g18_in vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 vss vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 vdd vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 vdd vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
Vghg ghg_in 0 {ghg*vdd}
Vg9 g9_in 0 {g9*vdd}
Vg18 g18_in 0 {g18*vdd}

* core and its bias
Xbias vdd vss ben vcas ibp ibuf idet lna_bias
Xcore vdd vss rfin core_out out vcas ibp ghg g9 g18 ghg g9 g18 bypl bypb brk lna_core

* two tones from 50 ohm, EMF twice the available voltage
Vs1 src1 0 dc 0 sin(0 {2*sqrt(0.1*pow(10, level/10))} @F1@)
Vs2 src src1 dc 0 sin(0 {2*sqrt(0.1*pow(10, level/10))} @F2@)
Rs src rfin 50 noisy=0

* out held at the follower's level, open at the tones
Vout out_dc 0 @OUT_LEVEL@
Lout out_dc out 1

* solve with KLU, which a reset in the control loop would drop as an option command
.option klu

.control
set num_threads=1
save v(rfin) v(core_out)

* run each step at two levels
@RUNS@
echo "core_iip3: done"
.endc
.end
