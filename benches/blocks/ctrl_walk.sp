* kohstep controller walk from power-up in test mode

.include ../../spice/lna_ctrl_cosim.spice

* Tester timing
.param vdd=1.8
.param tramp=100n trel=300n tfirst=400n tclk=100n thigh=20n tedge=1n npulse=9
.param rsrc=50 cline=0.5p
.csparam vlevel={vdd}
.csparam trel={trel}
.csparam tfirst={tfirst}
.csparam tclk={tclk}
.csparam thigh={thigh}
.csparam npulse={npulse}

* Ramp the supply
Vsup vdd 0 PWL(0 0 {tramp} {vdd})

* Drive the pins
* The step pins toggle on their own to show that test mode ignores them.
Vclk  clk_src     0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {thigh} {tclk} {npulse})
Vrst  rst_src     0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Vtest test_src    0 PWL(0 0 {tramp} {vdd})
Vs0   step0_src   0 PULSE(0 {vdd} 130n {tedge} {tedge} 60n 170n)
Vs1   step1_src   0 PULSE(0 {vdd} 50n {tedge} {tedge} 110n 230n)
Rclk  clk_src     clk     {rsrc}
Rrst  rst_src     rst_n   {rsrc}
Rtest test_src    test_en {rsrc}
Rs0   step0_src   step0   {rsrc}
Rs1   step1_src   step1   {rsrc}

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
save clk rst_n g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1
let tstop = tfirst + npulse*tclk
tran 1n $&tstop
linearize
let vmid = vlevel/2
let errors = 0

* Read once in reset, then in the break and after the make of every pulse
* Reads that fall in a break expect no step made, and step_now is ignored
* wherever brk is expected high.
let read = 0
let reads = 2*npulse + 1
while read < reads
  let pulse = floor((read + 1)/2)
  let inbreak = (read % 2) eq 1
  let target = -1
  if pulse >= 2
    let target = (pulse - 2) % 4
  end
  let shown = target
  if inbreak
    let shown = -1
  end
  let time = trel - 50n
  if read > 0
    let time = tfirst + (pulse - 1)*tclk + 0.9*tclk
  end
  if inbreak
    let time = tfirst + (pulse - 1)*tclk + 0.75*thigh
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
  let w_bias_en = target ge 0
  let w_det_en = target ge 0
  let w_buf_en = (target ge 0)*(target ne 3)
  let w_step_now0 = -1
  let w_step_now1 = -1
  if shown >= 0
    let w_step_now0 = shown % 2
    let w_step_now1 = floor(shown/2)
  end

  let index = floor(time/1n + 0.5)
  set phase = made
  if inbreak
    set phase = break
  end
  if read = 0
    set phase = reset
  end
  set text = ""
  foreach sig g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now1 step_now0
    let trace = $sig
    let bit = trace[index] gt vmid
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

echo "ctrl_walk_errors = $&errors"
.endc

.end
