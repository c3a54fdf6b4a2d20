* kohstep two-tone bench
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g18=0 level=-30

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* drive two tones through the package
Vs1 src1 0 dc 0 sin(0 {2*sqrt(0.1*pow(10, level/10))} 500e6) $ EMF, twice the available voltage
Vs2 src src1 dc 0 sin(0 {2*sqrt(0.1*pow(10, level/10))} 510e6)
Rs src p1 50 noisy=0
Xpackage p1 rfin vss bench_package

* static control lines through kit buffers
XBh1 ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 vss vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 g18_in vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 vss vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 vdd vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 vdd vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh7 vdd vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBh9 vss vss vss vdd vdd den sky130_fd_sc_hd__buf_2
Vghg ghg_in 0 {ghg*vdd}
Vg18 g18_in 0 {g18*vdd}

* macro and mixer-input load
X1 vdd vss rfin out detp detn ghg g9 g18 ghg g9 g18 bypl bypb brk ben buf den kohstep
Xload out load detp detn bench_load

* solve with KLU, which a reset in the control loop would drop as an option command
.option klu

* run length, time step and read window
.param tstop=1800n tstep=40p twin=100n
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam twin={twin}

.control
set num_threads=1
option noinit
save v(load)
* Read high gain at -35 and -30 dBm and the 18 dB step at -21 and -18 dBm.
* Higher tones shift the self-bias enough to bend the products off the cubic
* law (high gain 2.3 dB/dB at ss_hot between -30 and -25 dBm, the 18 dB step
* 2.5 dB/dB at ss_hot between -15 and -12 dBm).
let levels = vector(4)
let levels[0] = -35
let levels[1] = -30
let levels[2] = -21
let levels[3] = -18
let settled = 1
let index = 0

* index the two windows, the last one and one half a window earlier
let width = floor(twin / tstep + 0.5)
let last = floor(tstop / tstep + 0.5) - 1
let late = last - width + 1
let early = late - width / 2
let early_last = last - width / 2

* Start the tone plan empty. Its keys are added only when every run
* settled, so a stale plan from an earlier run is never read.
echo "# two-tone plan" > iip3.tones

* run both steps at two levels each
* The tones shift the self-bias loop, which rings for over a microsecond at
* ss (about 700 ns a period), so each run lasts 1.8 us and is read over its
* last 100 ns. Steps of 40 ps move the intercept by under 0.01 dB against
* 20 ps and halve the time, and KLU saves another quarter.
foreach run hg_lo hg_hi m18_lo m18_hi
  if index = 2
    alterparam ghg=0
    alterparam g18=1
  end
  let level = levels[index]
  alterparam level=$&level
  reset
  tran $&tstep $&tstop 0 $&tstep
  write iip3_{$run}.raw v(load)

  * compare each product over both windows
  linearize v(load)
  let wave = v(load)
  let clock = time
  foreach product 490e6 520e6
    let early_re = mean(wave[$&early,$&early_last] * cos(2 * pi * $product * clock[$&early,$&early_last]))
    let early_im = mean(wave[$&early,$&early_last] * sin(2 * pi * $product * clock[$&early,$&early_last]))
    let late_re = mean(wave[$&late,$&last] * cos(2 * pi * $product * clock[$&late,$&last]))
    let late_im = mean(wave[$&late,$&last] * sin(2 * pi * $product * clock[$&late,$&last]))
    let change = abs(10 * log10((late_re^2 + late_im^2) / (early_re^2 + early_im^2)))
    echo "iip3: $run at $&level dBm, product at $product Hz moves $&change dB between the windows"
    if change > 0.2
      let settled = 0
    end
  end
  let index = index + 1
end

* write the tone plan only when every run settled
if settled = 1
  let hg_lo = levels[0]
  let hg_hi = levels[1]
  let m18_lo = levels[2]
  let m18_hi = levels[3]
  echo f1 500e6 >> iip3.tones
  echo f2 510e6 >> iip3.tones
  let read_from = tstop - twin
  echo t0 $&read_from >> iip3.tones
  echo t1 $&tstop >> iip3.tones
  echo hg_lo $&hg_lo >> iip3.tones
  echo hg_hi $&hg_hi >> iip3.tones
  echo m18_lo $&m18_lo >> iip3.tones
  echo m18_hi $&m18_hi >> iip3.tones
else
  echo "iip3: not settled, no tone plan written"
end
.endc
.end
