* lna_detector transfer curve point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option wnflag=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/lna_detector.spice
.include ../../spice/lna_bias.spice
.param vdd=1.8 out_dc=0.97 amp_mv=100

* supplies and the macro's own bias block
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Xbias vdd 0 vlogic vcas ibp ibuf idet lna_bias

* enable, and one break to start from the no-signal level
Ven en_in 0 {vdd}
Xen en_in 0 0 vlogic vlogic det_en sky130_fd_sc_hd__buf_2
Vbrk brk_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xbrk brk_in 0 0 vlogic vlogic brk sky130_fd_sc_hd__buf_2

* tone through 100 ohm
Vtone src 0 dc {out_dc} sin({out_dc} {amp_mv*1m} 500e6 0 0 0)
Rsrc src out 100

* detector with tester loads
X1 vdd 0 out detp detn idet det_en brk lna_detector
Rdetp detp 0 10meg
Cdetp detp 0 20p
Rdetn detn 0 10meg
Cdetn detn 0 20p

.control
set num_threads=1

* take the amplitude from the command line (ngspice -D amp_mv=...)
if $?amp_mv
  alterparam amp_mv = $amp_mv
  reset
end

tran 20p 600n 0 20p
let reading = v(detp)-v(detn)
meas tran reading_avg avg reading from=500n to=600n
let out_sin = v(out)*sin(2*pi*500e6*time)
let out_cos = v(out)*cos(2*pi*500e6*time)
meas tran out_s integ out_sin from=500n to=600n
meas tran out_c integ out_cos from=500n to=600n
let out_amplitude_mv = 2/100n*sqrt(out_s^2+out_c^2)*1e3
let reading_mv = reading_avg*1e3
echo "out_amplitude_mv = $&out_amplitude_mv"
echo "reading_mv = $&reading_mv"
.endc
.end
