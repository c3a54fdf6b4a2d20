* lna_buffer block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option wnflag=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/lna_buffer.spice
.param vdd=1.8 tone_mv=70 bypass_emf_mv=85

* supplies, bias current and logic
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibuf 100u
Vlogic vlogic 0 {vdd}
Ven en_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
Xen en_in 0 0 vlogic vlogic buf_en sky130_fd_sc_hd__buf_2

* core output, 100 ohm source at its DC level
Vcore src 0 dc 0.9 ac 1 sin(0.9 {tone_mv*1m} 500e6 0 0 0)
Rcore src core_out 100

* buffer on, driving the mixer-input model
X1 vdd 0 core_out out ibuf buf_en lna_buffer
Cmix_dc out mix 50p
Rmix mix 0 200
Cmix out 0 0.5p
Cdet_est out 0 50f
Iprobe 0 out dc 0 ac 0

* bypass path while the buffer is off
Vbypass bypass_on 0 pwl(0 0 20n 0 20.1n 1 100n 1 100.1n 0)
Sbypass out bypass bypass_on 0 bypass_switch
Rbypass_on bypass 0 80
.model bypass_switch sw vt=0.5 ron=1 roff=1e12

* buffer off in bypass, out held at 0 V through the bypass resistor
Vdd2 vdd2 0 {vdd}
Vref2 vref2 0 {vdd}
Iref2 vref2 ibuf2 100u
Vdis dis_in 0 0
Xdis dis_in 0 0 vlogic vlogic buf_off sky130_fd_sc_hd__buf_2
Vcore2 src2 0 dc 0.9
Rcore2 src2 core_out2 100
X2 vdd2 0 core_out2 out2 ibuf2 buf_off lna_buffer
Vant ant 0 dc 0 ac 1 sin(0 {bypass_emf_mv*1m} 500e6 0 0 0)
Rbypass ant out2 80
Cmix_dc2 out2 mix2 50p
Rmix2 mix2 0 200
Cmix2 out2 0 0.5p
Cdet_est2 out2 0 50f

.control
set num_threads=1

* operating point
op
let supply_ma = -i(Vdd)*1e3
let off_supply_ua = -i(Vdd2)*1e6
echo "supply_current_ma = $&supply_ma"
echo "out_dc_v = $&v(out)"
echo "gate_dc_v = $&v(x1.gate)"
echo "ibuf_pin_v = $&v(ibuf)"
echo "off_supply_current_ua = $&off_supply_ua"
echo "off_gate_v = $&v(x2.gate)"
echo "off_ibuf_pin_v = $&v(ibuf2)"

* gain and input capacitance in the band
ac lin 69 170e6 850e6
let gain = db(v(out)/v(core_out))
let yin = (v(src)-v(core_out))/100/v(core_out)
let cin_ff = imag(yin)/(2*pi*frequency)*1e15
let yoff = (v(ant)-v(out2))/80/v(out2) - 1/(200+1/j(2*pi*frequency*50p)) - j(2*pi*frequency*0.6p)
let coff_ff = imag(yoff)/(2*pi*frequency)*1e15
meas ac gain_170_db find gain at=170e6
meas ac gain_500_db find gain at=500e6
meas ac gain_850_db find gain at=850e6
meas ac cin_500_ff find cin_ff at=500e6
meas ac cout_off_500_ff find coff_ff at=500e6
echo "gain_170_db = $&gain_170_db"
echo "gain_500_db = $&gain_500_db"
echo "gain_850_db = $&gain_850_db"
echo "input_capacitance_ff = $&cin_500_ff"
echo "off_output_capacitance_ff = $&cout_off_500_ff"

* input conductance above the band
ac dec 40 1e9 10e9
let yin = (v(src)-v(core_out))/100/v(core_out)
let gin_ms = real(yin)*1e3
meas ac gin_min_ms min gin_ms
echo "input_conductance_min_ms = $&gin_min_ms"

* output resistance above the band
alter @Vcore[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1e9 10e9
let yload = 1/(200+1/j(2*pi*frequency*50p)) + j(2*pi*frequency*0.55p) + j(2*pi*frequency*50f)
let zout = 1/(1/v(out) - yload)
let rout = real(zout)
meas ac rout_min_ohm min rout
meas ac rout_1g_ohm find rout at=1e9
echo "output_resistance_min_ohm = $&rout_min_ohm"
echo "output_resistance_1g_ohm = $&rout_1g_ohm"
alter @Iprobe[acmag] = 0
alter @Vcore[acmag] = 1

* enable edges with the tone on, bypass tone through the off buffer
tran 10p 500n 0 20p
meas tran out_on avg v(out) from=400n to=500n
meas tran out_off find v(out) at=99n
let out_settle = out_on*0.95
meas tran turn_on_at when v(out)=out_settle rise=1 from=100n
let turn_on_ns = (turn_on_at - 100n)*1e9
let out_sin = v(out)*sin(2*pi*500e6*time)
let out_cos = v(out)*cos(2*pi*500e6*time)
let in_sin = v(core_out)*sin(2*pi*500e6*time)
let in_cos = v(core_out)*cos(2*pi*500e6*time)
meas tran out_s integ out_sin from=460n to=500n
meas tran out_c integ out_cos from=460n to=500n
meas tran in_s integ in_sin from=460n to=500n
meas tran in_c integ in_cos from=460n to=500n
meas tran supply_avg avg i(Vdd) from=400n to=500n
meas tran off_supply_avg avg i(Vdd2) from=400n to=500n
meas tran bypass_pp pp v(out2) from=400n to=500n
let supply_avg_ma = -supply_avg*1e3
let off_supply_avg_ua = -off_supply_avg*1e6
let tone_gain_db = db(sqrt(out_s^2+out_c^2)/sqrt(in_s^2+in_c^2))
let bypass_peak_mv = bypass_pp/2*1e3
echo "out_when_disabled_v = $&out_off"
echo "turn_on_ns = $&turn_on_ns"
echo "tone_gain_db = $&tone_gain_db"
echo "tran_supply_current_ma = $&supply_avg_ma"
echo "off_tran_supply_current_ua = $&off_supply_avg_ua"
echo "bypass_peak_mv = $&bypass_peak_mv"
fourier 500e6 v(out2)
.endc
.end
