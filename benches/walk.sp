* kohstep test-mode walk
.include spice/kohstep.spice
.include benches/fixture.spice
.include spice/lna_ctrl_cosim.spice

* Tester timing
* Pulse 1 after reset releases the controller and pulse 2 makes high gain,
* which also starts the bias, so the first step is held textra longer. Each
* following pulse makes the next step. A step holds the re-bias, a no-signal
* reading, the -30 dBm tone and, in the 18 dB step and bypass, the -12 dBm
* tone. After bypass the tester leaves test mode and the clock runs free.
.param tramp=100n trel=300n tfirst=500n tquick=100n thigh=30n tedge=1n
.param tsettle=400n tread=100n tlead=60n textra=600n
.param tstep={tsettle + 3*tread + 2*tlead + 40n}
.param amp_lo=0.02 amp_hi=0.1589
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam textra={textra}
.csparam tsettle={tsettle}
.csparam tread={tread}
.csparam tlead={tlead}

* Make times of the four steps
.param make_hg={tfirst + tquick + thigh}
.param make_m9={make_hg + tstep + textra}
.param make_m18={make_m9 + tstep}
.param make_byp={make_m18 + tstep}
.param ton={tsettle + tread}
.csparam make_hg={make_hg}
.param texit={make_byp + tsettle + 3*tread + 2*tlead + 20n}
.csparam texit={texit}
.csparam tstop={texit + 260n}

* supply through bond wires
Vdd vdd_pin 0 PWL(0 0 {tramp} {vdd})
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* tester pins through their source resistance
Vclk_release clk_mid 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {thigh} {tquick} 2)
Vclk_free clk_src clk_walk PULSE(0 {vdd} {texit+10n} {tedge} {tedge} 9n 20n 6)
Vclk_walk clk_walk clk_mid PULSE(0 {vdd} {make_m9-thigh} {tedge} {tedge} {thigh} {tstep} 3)
Vrst rst_src 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Vtest test_src 0 PWL(0 0 {tramp} {vdd} {texit} {vdd} {texit+tedge} 0)
Vpins pins_src 0 PWL(0 0 {texit-50n} 0 {texit-50n+tedge} {vdd})
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rtest test_src test_en 50
Rs0 pins_src step0 50
Rs1 pins_src step1 50

* controller
Xctrl vdd vss clk rst_n test_en step0 step1
+ g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1
+ lna_ctrl_cosim
Cstep_now0 step_now0 0 0.5p
Cstep_now1 step_now1 0 0.5p

* tone envelope: off, -30 dBm, then -12 dBm in the 18 dB step and bypass
Venv env 0 PWL(0 0
+ {make_hg+textra+ton} 0 {make_hg+textra+ton+5n} {amp_lo} {make_hg+textra+ton+2*tread+tlead} {amp_lo} {make_hg+textra+ton+2*tread+tlead+5n} 0
+ {make_m9+ton} 0 {make_m9+ton+5n} {amp_lo} {make_m9+ton+2*tread+tlead} {amp_lo} {make_m9+ton+2*tread+tlead+5n} 0
+ {make_m18+ton} 0 {make_m18+ton+5n} {amp_lo} {make_m18+ton+tread+tlead} {amp_lo} {make_m18+ton+tread+tlead+5n} {amp_hi}
+ {make_m18+ton+2*tread+2*tlead} {amp_hi} {make_m18+ton+2*tread+2*tlead+5n} 0
+ {make_byp+ton} 0 {make_byp+ton+5n} {amp_lo} {make_byp+ton+tread+tlead} {amp_lo} {make_byp+ton+tread+tlead+5n} {amp_hi}
+ {make_byp+ton+2*tread+2*tlead} {amp_hi} {make_byp+ton+2*tread+2*tlead+5n} 0)
Btone src 0 V = v(env)*sin(2*pi*500e6*time)

* source and package
Rs src p1 50 noisy=0
Xpackage p1 rfin vss bench_package

* macro, mixer-input load and tester pins
X1 vdd vss rfin out detp detn g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk bias_en buf_en det_en kohstep
Xload out load detp detn bench_load

.control
set num_threads=1

* integrate with gear
* Trapezoidal integration stopped one mismatch sample at tt at the break before
* bypass (time step 5e-23 s at vss), and gear moves the readings by under 0.02 dB.
option method=gear
save v(load) v(detp) v(detn) i(vdd) v(x1.core_out) v(out) v(brk) v(vdd)
+ v(x1.xcore.vrl) v(x1.xcore.d1) v(x1.xcore.g1) v(x1.xcore.g2) v(x1.xcore.g3)
+ v(x1.xbuffer.gate) v(x1.xdetector.sig_gate) v(x1.xdetector.sig_hold)
tran 40p $&tstop 0 40p
write walk.raw v(load) v(detp) v(detn) i(vdd) v(x1.core_out) v(out) v(brk) v(x1.xbuffer.gate)

* Write the segment plan
let make = make_hg
echo "frequency 500e6" > walk.segments
echo "vector load v(load)" >> walk.segments
echo "vector detp v(detp)" >> walk.segments
echo "vector detn v(detn)" >> walk.segments
echo "vector supply i(vdd)" >> walk.segments
let k = 0
let core = v(x1.core_out)
let reading = v(detp) - v(detn)
foreach step hg m9 m18 byp
  let t0 = make + tsettle + textra * (k eq 0)
  let t1 = t0 + tread
  echo "step $step off $&t0 $&t1 none" >> walk.segments

  * Time from the make until core_out is within 10 mV and the no-signal
  * reading within 1 mV of their levels in the no-signal segment
  let inside = (time ge t0) * (time le t1)
  let core_final = mean(core * inside) / mean(inside)
  let reading_final = mean(reading * inside) / mean(inside)
  let after = (time gt make) * (time lt t0)
  let core_late = vecmax(time * after * (abs(core - core_final) gt 0.01))
  let reading_late = vecmax(time * after * (abs(reading - reading_final) gt 0.001))
  let core_settle = 1e9 * (core_late - make) * (core_late gt make)
  let reading_settle = 1e9 * (reading_late - make) * (reading_late gt make)
  echo "{$step}_core_settle_ns = $&core_settle"
  echo "{$step}_reading_settle_ns = $&reading_settle"

  let t0 = t1 + tlead
  let t1 = t0 + tread
  echo "step $step tone $&t0 $&t1 -30" >> walk.segments
  if k >= 2
    let t0 = t1 + tlead
    let t1 = t0 + tread
    echo "step $step tone_hi $&t0 $&t1 -12" >> walk.segments
  end
  let make = make + tstep + textra * (k eq 0)
  let k = k + 1
end

* Supply current after leaving test mode in bypass
* The step pins are at 11 when test_en falls, so no new step is made and
* every enable must follow bypass.
let outside = (time ge texit + 150n) * (time le texit + 250n)
let exit_current = -1e6 * mean(i(vdd) * outside) / mean(outside)
echo "exit_bypass_current_ua = $&exit_current"

* Largest excursion beyond the rails after power-up
let excess = 0
let up = time gt tfirst
foreach node x1.core_out out x1.xcore.vrl x1.xcore.d1 x1.xcore.g1 x1.xcore.g2 x1.xcore.g3 x1.xbuffer.gate x1.xdetector.sig_gate x1.xdetector.sig_hold detp detn
  let above = vecmax(up * (v($node) - v(vdd)))
  let below = vecmax(up * (0 - v($node)))
  echo "walk: $node reaches $&above V above the supply and $&below V below ground"
  let excess = excess + (above - excess) * (above gt excess)
  let excess = excess + (below - excess) * (below gt excess)
end
echo "rail_excess_v = $&excess"
.endc
.end
