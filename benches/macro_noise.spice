* kohstep macro in the noise bench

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
