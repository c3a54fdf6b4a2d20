* kohstep startup bench
.include spice/kohstep.spice
.include benches/fixture.spice
.param ramp_us=1

* event times
.param tr={ramp_us*1u}
.param edge=1n
.param cycle=20n
.param t_leave={tr+21u}
.param t_break={t_leave+10u}
.param t_make={t_break+cycle}
.param t_end={t_make+20u}

* ramp the supply through bond wires
Vdd vdd_pin 0 pwl(0 0 {tr} {vdd})
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* terminate the input through the package
Rs p1 0 50 noisy=0
Xpackage p1 rfin vss bench_package

* drive the control lines through kit buffers
* The high lines follow the supply into their buffers, so bias_en rises with VDD and the
* bias gets no enable edge at power-up. After the first reading every line steps through
* break, bypass, break and high gain, one 20 ns cycle for each break.
Vghg ghg_in 0 pwl(0 0 {tr} {vdd} {t_leave} {vdd} {t_leave+edge} 0 {t_make} 0 {t_make+edge} {vdd})
Vbyp byp_in 0 pwl(0 0 {t_leave+cycle} 0 {t_leave+cycle+edge} {vdd} {t_break} {vdd} {t_break+edge} 0)
Vbypb bypb_in 0 pwl(0 0 {tr} {vdd} {t_leave+cycle} {vdd} {t_leave+cycle+edge} 0 {t_break} 0 {t_break+edge} {vdd})
Vbrk brk_in 0 pwl(0 0 {t_leave} 0 {t_leave+edge} {vdd} {t_leave+cycle} {vdd} {t_leave+cycle+edge} 0
+ {t_break} 0 {t_break+edge} {vdd} {t_make} {vdd} {t_make+edge} 0)
Ven en_in 0 pwl(0 0 {tr} {vdd} {t_leave+cycle} {vdd} {t_leave+cycle+edge} 0 {t_break} 0 {t_break+edge} {vdd})
XBghg ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBbyp byp_in vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBbypb bypb_in vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBbrk brk_in vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBben en_in vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBbuf en_in vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBlow vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* macro and mixer-input load
X1 vdd vss rfin out detp detn ghg low low ghg low low bypl bypb brk ben buf low kohstep
Xload out load detp detn bench_load

* keep the slow ramp cheap
.csparam tr={tr}
.csparam t_break={t_break}
.csparam t_make={t_make}
.save i(Vdd) v(vdd_pin)
.tran 10n {t_end} 0 200n

.control
set num_threads=1
run

* average each reading over the microsecond before it
let from = tr + 19u
let to = tr + 20u
meas tran i_ramp avg i(Vdd) from=$&from to=$&to
let from = tr + 10u
meas tran i_settled avg i(Vdd) from=$&from to=$&to
meas tran v_settled avg v(vdd_pin) from=$&from to=$&to
let from = t_break - 1u
let to = t_break
meas tran i_bypass avg i(Vdd) from=$&from to=$&to
let from = t_make + 19u
let to = t_make + 20u
meas tran i_make avg i(Vdd) from=$&from to=$&to

* report the lower of the two starts
let currents = vector(2)
let currents[0] = -1e3 * i_ramp
let currents[1] = -1e3 * i_make
let hg_current_min_ma = vecmin(currents)
let hg_power_mw = -1e3 * v_settled * i_settled
echo "hg_current_min_ma = $&hg_current_min_ma"
echo "hg_power_mw = $&hg_power_mw"
.endc
.end
