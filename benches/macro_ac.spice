* kohstep macro in the ac bench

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
