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

.control
set num_threads=1
option noinit
save v(load)
* High gain is read at -25 and -20 dBm. At -30 dBm its products sit near a
* null of the third-order term and grow at 3.5 dB/dB, so no cubic law holds there.
let levels = vector(4)
let levels[0] = -25
let levels[1] = -20
let levels[2] = -15
let levels[3] = -12
let settled = 1
let index = 0

* Start the tone plan empty. Its keys are added only when every run
* settled, so a stale plan from an earlier run is never read.
echo "# two-tone plan" > iip3.tones

* run both steps at two levels each
foreach run hg_lo hg_hi m18_lo m18_hi
  if index = 2
    alterparam ghg=0
    alterparam g18=1
  end
  let level = levels[index]
  alterparam level=$&level
  reset
  tran 20p 600n 0 20p
  write iip3_{$run}.raw v(load)

  * Compare each product over 450 to 550 ns and 500 to 600 ns. The gate
  * bias shifts with the tones and takes about 500 ns to settle in high
  * gain. Indices count 20 ps steps.
  linearize v(load)
  let wave = v(load)
  let clock = time
  foreach product 490e6 520e6
    let early_re = mean(wave[22500,27499] * cos(2 * pi * $product * clock[22500,27499]))
    let early_im = mean(wave[22500,27499] * sin(2 * pi * $product * clock[22500,27499]))
    let late_re = mean(wave[25000,29999] * cos(2 * pi * $product * clock[25000,29999]))
    let late_im = mean(wave[25000,29999] * sin(2 * pi * $product * clock[25000,29999]))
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
  echo t0 500e-9 >> iip3.tones
  echo t1 600e-9 >> iip3.tones
  echo hg_lo $&hg_lo >> iip3.tones
  echo hg_hi $&hg_hi >> iip3.tones
  echo m18_lo $&m18_lo >> iip3.tones
  echo m18_hi $&m18_hi >> iip3.tones
else
  echo "iip3: not settled, no tone plan written"
end
.endc
.end
