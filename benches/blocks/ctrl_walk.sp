* kohstep controller walk from power-up in test mode

.include ../../spice/lna_ctrl_cosim.spice

* Tester timing
.param vdd=1.8
.param tramp=100n trel=300n tfirst=400n tclk=100n thigh=20n tedge=1n npulse=9
.param tfree=20n nfree=12 nreturn=5 tpins=1000n
.param tleave={tfirst+npulse*tclk}
.param treturn={tleave+(nfree+3)*tfree}
.param tsecond={treturn+tclk}
.param tleave2={tsecond+nreturn*tclk}
.param rsrc=50 cline=0.5p
.csparam vlevel={vdd}
.csparam trel={trel}
.csparam tfirst={tfirst}
.csparam tclk={tclk}
.csparam thigh={thigh}
.csparam npulse={npulse}
.csparam tfree={tfree}
.csparam nfree={nfree}
.csparam nreturn={nreturn}
.csparam tleave={tleave}
.csparam treturn={treturn}
.csparam tsecond={tsecond}
.csparam tleave2={tleave2}

* Ramp the supply
Vsup vdd 0 PWL(0 0 {tramp} {vdd})

* Drive the clock
* Tester pulses 1 to npulse end in bypass and the free clock runs with test_en
* low. Tester pulses npulse+1 to npulse+nreturn end in high gain and the free
* clock runs again. The four sources never overlap, so their sum is the clock.
Vclk1 clk_src clk_n1 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {thigh} {tclk} {npulse})
Vclk2 clk_n1  clk_n2 PULSE(0 {vdd} {tleave+tfree} {tedge} {tedge} {tfree/2-tedge} {tfree} {nfree})
Vclk3 clk_n2  clk_n3 PULSE(0 {vdd} {tsecond} {tedge} {tedge} {thigh} {tclk} {nreturn})
Vclk4 clk_n3  0      PULSE(0 {vdd} {tleave2+tfree} {tedge} {tedge} {tfree/2-tedge} {tfree} {nfree})

* Drive the control pins
* The step pins toggle during the first walk to show that test mode ignores
* them, then sit at 11 to leave test mode in bypass and at 00 from before
* the second walk to leave it in high gain.
Vrst  rst_src   0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Vtest test_src  0 PWL(0 0 {tramp} {vdd} {tleave} {vdd} {tleave+tedge} 0
+                     {treturn} 0 {treturn+tedge} {vdd} {tleave2} {vdd} {tleave2+tedge} 0)
Vs0   step0_src step0_n PULSE(0 {vdd} 130n {tedge} {tedge} 60n 170n 5)
Vs1   step1_src step1_n PULSE(0 {vdd} 50n {tedge} {tedge} 110n 230n 4)
Vh0   step0_n   0 PWL(0 0 {tpins} 0 {tpins+tedge} {vdd} {treturn-50n} {vdd} {treturn-50n+tedge} 0)
Vh1   step1_n   0 PWL(0 0 {tpins} 0 {tpins+tedge} {vdd} {treturn-50n} {vdd} {treturn-50n+tedge} 0)
Rclk  clk_src   clk     {rsrc}
Rrst  rst_src   rst_n   {rsrc}
Rtest test_src  test_en {rsrc}
Rs0   step0_src step0   {rsrc}
Rs1   step1_src step1   {rsrc}

Xctrl vdd 0 clk rst_n test_en step0 step1
+ g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1
+ lna_ctrl_cosim

* Load the lines
Cg_hg      g_hg      0 {cline}
Cg_m9      g_m9      0 {cline}
Cg_m18     g_m18     0 {cline}
Cf_hg      f_hg      0 {cline}
Cf_m9      f_m9      0 {cline}
Cf_m18     f_m18     0 {cline}
Cbyp       byp       0 {cline}
Cbyp_b     byp_b     0 {cline}
Cbias_en   bias_en   0 {cline}
Cbuf_en    buf_en    0 {cline}
Cdet_en    det_en    0 {cline}
Cbrk       brk       0 {cline}
Cstep_now0 step_now0 0 {cline}
Cstep_now1 step_now1 0 {cline}

.control
set num_threads=1
save clk rst_n test_en step0 step1 g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1
let tstop = tleave2 + (nfree + 3)*tfree
tran 1n $&tstop
linearize
let vmid = vlevel/2
let errors = 0

* List the reads
* A read gives its time, the step that must be made (-1 for none) and the
* three enables. Pulse 2 is the first to make high gain, on its falling edge,
* and every pulse after it advances the walk by one step. After each walk
* test_en falls with the pins at the step made, and the free clock must keep
* that step with the enables of normal mode.
let reads = 2*(npulse + nreturn) + 5
let read_time = vector(reads)
let read_step = vector(reads)
let read_bias = vector(reads)
let read_buf = vector(reads)
let read_det = vector(reads)
let read_pulse = vector(reads)
let read_phase = vector(reads)

let read_time[0] = trel - 50n
let read_step[0] = -1
let read_bias[0] = 0
let read_buf[0] = 0
let read_det[0] = 0
let read_pulse[0] = 0
let read_phase[0] = 0
let read = 1
let pulse = 1
while pulse <= npulse + nreturn
  let start = tfirst + (pulse - 1)*tclk
  if pulse > npulse
    let start = tsecond + (pulse - npulse - 1)*tclk
  end
  let target = -1
  if pulse >= 2
    let target = (pulse - 2) % 4
  end
  let on = target ge 0

  let read_time[read] = start + 0.75*thigh
  let read_step[read] = -1
  let read_bias[read] = on
  let read_buf[read] = on*(target ne 3)
  let read_det[read] = on
  let read_pulse[read] = pulse
  let read_phase[read] = 1
  let read = read + 1

  let read_time[read] = start + 0.9*tclk
  let read_step[read] = target
  let read_bias[read] = on
  let read_buf[read] = on*(target ne 3)
  let read_det[read] = on
  let read_pulse[read] = pulse
  let read_phase[read] = 2
  let read = read + 1

  let normal = (pulse eq npulse) + (pulse eq npulse + nreturn)
  if normal > 0
    let left = tleave
    if pulse > npulse
      let left = tleave2
    end
    let clock = 1
    while clock <= nfree
      let read_time[read] = left + clock*tfree + 0.75*tfree
      let read_step[read] = target
      let read_bias[read] = target ne 3
      let read_buf[read] = target ne 3
      let read_det[read] = 0
      let read_pulse[read] = pulse
      let read_phase[read] = 2 + clock
      let read = read + 1
      let clock = clock + nfree - 1
    end
  end
  let pulse = pulse + 1
end

* Check every read
foreach sig g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1
  let bits_$sig = $sig gt vmid
end
let read = 0
while read < reads
  let shown = read_step[read]
  let pulse = read_pulse[read]
  let phase_code = read_phase[read]
  set phase = made
  if phase_code = 0
    set phase = reset
  end
  if phase_code = 1
    set phase = break
  end
  if phase_code > 2
    let clock = phase_code - 2
    set phase = "normal clock $&clock"
  end

  let w_g_hg = shown eq 0
  let w_g_m9 = shown eq 1
  let w_g_m18 = shown eq 2
  let w_f_hg = shown eq 0
  let w_f_m9 = shown eq 1
  let w_f_m18 = shown eq 2
  let w_byp = shown eq 3
  let w_byp_b = 1 - w_byp
  let w_brk = shown lt 0
  let w_bias_en = read_bias[read]
  let w_buf_en = read_buf[read]
  let w_det_en = read_det[read]
  let w_step_now0 = -1
  let w_step_now1 = -1
  if shown >= 0
    let w_step_now0 = shown % 2
    let w_step_now1 = floor(shown/2)
  end

  let index = floor(read_time[read]/1n + 0.5)
  set text = ""
  foreach sig g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now1 step_now0
    let trace = bits_$sig
    let bit = trace[index]
    let want = w_$sig
    set text = "$text $sig=$&bit"
    if (want >= 0) & (bit ne want)
      let errors = errors + 1
      echo ctrl_walk: pulse $&pulse $phase: $sig is $&bit, expected $&want
    end
  end
  echo pulse $&pulse $phase:$text
  let read = read + 1
end

* Check that leaving test mode makes nothing new
* brk must stay low from the first free clock to the end of each window.
let window = 0
while window < 2
  let left = tleave
  let pulse = npulse
  if window > 0
    let left = tleave2
    let pulse = npulse + nreturn
  end
  let first = floor(left/1n + 0.5)
  let last = floor((left + (nfree + 2)*tfree)/1n + 0.5)
  let breaks = vecmax(bits_brk[first,last])
  if breaks ne 0
    let errors = errors + 1
    echo ctrl_walk: pulse $&pulse normal: brk rose after test mode
  end
  echo pulse $&pulse normal: highest brk bit $&breaks
  let window = window + 1
end

echo "ctrl_walk_errors = $&errors"
.endc

.end
