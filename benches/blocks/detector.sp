* lna_detector block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option wnflag=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/lna_detector.spice
.include ../../spice/lna_bias.spice
.param vdd=1.8 out_dc=0.97 kick=0.5 amp1_mv=20 amp2_mv=75

* supplies and the macro's own bias block, on its own supply
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbias 0 vlogic vcas ibp ibuf idet_source lna_bias
Videt idet_source idet 0

* PMOS mirror for the detector held off
Vref vref 0 {vdd}
Iprogram program 0 50u
XPprogram program program vref vref sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* enable and break through kit buffers
Ven en_in 0 pwl(0 {vdd} 2300n {vdd} 2300.1n 0)
Xen en_in 0 0 vlogic vlogic det_en sky130_fd_sc_hd__buf_2
Vbrk brk_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 600n 0 600.1n {vdd} 640n {vdd} 640.1n 0 1400n 0 1400.1n {vdd} 1440n {vdd} 1440.1n 0)
Xbrk brk_in 0 0 vlogic vlogic brk sky130_fd_sc_hd__buf_2

* out node: a kick in each break, then a larger tone
Vlevel level 0 pwl(0 {out_dc} 605n {out_dc} 615n {out_dc+kick} 650n {out_dc+kick} 700n {out_dc} 1405n {out_dc} 1415n {out_dc+kick} 1450n {out_dc+kick} 1500n {out_dc})
Venvelope envelope 0 pwl(0 0 620n 0 621n {amp1_mv*1m} 1420n {amp1_mv*1m} 1421n {amp2_mv*1m})
Btone src level V = v(envelope)*sin(2*pi*500e6*time)
Rsrc src out 100

* detector with tester loads
X1 vdd 0 out detp detn idet det_en brk lna_detector
Rdetp detp 0 10meg
Cdetp detp 0 20p
Rdetn detn 0 10meg
Cdetn detn 0 20p

* second detector held off, for its leakage
Vdd_off vdd_off 0 {vdd}
Vdis dis_in 0 0
Xdis dis_in 0 0 vlogic vlogic det_off sky130_fd_sc_hd__buf_2
X2 vdd_off 0 out detp_off detn_off idet_off det_off 0 lna_detector
XPsource_off idet_off_source program vref vref sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Videt_off idet_off_source idet_off 0
Rdetp_off detp_off 0 10meg
Cdetp_off detp_off 0 20p
Rdetn_off detn_off 0 10meg
Cdetn_off detn_off 0 20p

.control
set num_threads=1

* leakage of the disabled detector
op
let off_ua = -i(Vdd_off)*1e6
let off_idet_ua = i(Videt_off)*1e6
echo "current_disabled_ua = $&off_ua"
echo "idet_disabled_ua = $&off_idet_ua"

tran 20p 2800n 0 20p

* hold release after each break
meas tran brk_fall_0 when v(brk)=0.9 fall=1
meas tran hold_fall_0 when v(x1.hold)=0.9 fall=1
meas tran brk_fall_1 when v(brk)=0.9 fall=2
meas tran hold_fall_1 when v(x1.hold)=0.9 fall=2
meas tran brk_fall_2 when v(brk)=0.9 fall=3
meas tran hold_fall_2 when v(x1.hold)=0.9 fall=3
let release_delay_ns = (hold_fall_0-brk_fall_0)*1e9
echo "release_delay_ns = $&release_delay_ns"

* readings at the end of each step
let reading = v(detp)-v(detn)
let held = v(x1.sig_hold)-v(x1.ref_hold)
meas tran reading_0 avg reading from=500n to=600n
meas tran reading_1 avg reading from=1300n to=1400n
meas tran reading_2 avg reading from=2200n to=2300n
meas tran held_1 avg held from=1300n to=1400n
meas tran held_2 avg held from=2200n to=2300n
let reading_0_mv = reading_0*1e3
let reading_1_mv = (reading_1-reading_0)*1e3
let reading_2_mv = (reading_2-reading_0)*1e3
echo "no_signal_reading_mv = $&reading_0_mv"
echo "reading_amp1_mv = $&reading_1_mv"
echo "reading_amp2_mv = $&reading_2_mv"

* tone amplitude at out
let out_sin = v(out)*sin(2*pi*500e6*time)
let out_cos = v(out)*cos(2*pi*500e6*time)
meas tran s1 integ out_sin from=1300n to=1400n
meas tran c1 integ out_cos from=1300n to=1400n
meas tran s2 integ out_sin from=2200n to=2300n
meas tran c2 integ out_cos from=2200n to=2300n
let amp1_out_mv = 2/100n*sqrt(s1^2+c1^2)*1e3
let amp2_out_mv = 2/100n*sqrt(s2^2+c2^2)*1e3
echo "amp1_out_mv = $&amp1_out_mv"
echo "amp2_out_mv = $&amp2_out_mv"

* settling after release, hold nodes and pins
let held_98_1 = held_1*0.98
let held_98_2 = held_2*0.98
let reading_98_2 = reading_0 + (reading_2-reading_0)*0.98
meas tran held_at_1 when held=held_98_1 rise=1 from=hold_fall_1
meas tran held_at_2 when held=held_98_2 rise=1 from=hold_fall_2
meas tran reading_at_2 when reading=reading_98_2 rise=1 from=hold_fall_2
let settle_1_ns = (held_at_1-hold_fall_1)*1e9
let settle_2_ns = (held_at_2-hold_fall_2)*1e9
let pin_settle_2_ns = (reading_at_2-hold_fall_2)*1e9
echo "hold_settle_amp1_ns = $&settle_1_ns"
echo "hold_settle_amp2_ns = $&settle_2_ns"
echo "pin_settle_amp2_ns = $&pin_settle_2_ns"

* supply current, and the reading after the enable falls
meas tran idle avg i(Vdd) from=500n to=600n
meas tran tone avg i(Vdd) from=2200n to=2300n
meas tran off_reading avg reading from=2700n to=2800n
meas tran on_idet avg i(Videt) from=500n to=600n
let idle_ua = -idle*1e6
let tone_ua = -tone*1e6
let off_reading_mv = off_reading*1e3
let on_idet_ua = on_idet*1e6
echo "current_no_signal_ua = $&idle_ua"
echo "current_with_tone_ua = $&tone_ua"
echo "idet_enabled_ua = $&on_idet_ua"
echo "reading_disabled_mv = $&off_reading_mv"
.endc
.end
