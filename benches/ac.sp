* kohstep ac bench
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

.include benches/macro_ac.spice

.control
set num_threads=1
set s11w = -100

* run the four steps
* The drain-source voltages of the active input device, the cascode and the
* PMOS load print for each amplifying step (0 high gain, 1 and 2 the 9 and
* 18 dB steps), from node voltages because signoff renumbers devices.
foreach st 0 1 2 3
  if $st = 1
    alterparam ghg=0
    alterparam g9=1
  end
  if $st = 2
    alterparam g9=0
    alterparam g18=1
  end
  if $st = 3
    alterparam g18=0
    alterparam byp=1
  end
  reset
  if $st < 3
    op
    let vds_input = v(x1.xcore.d1)
    let vds_cascode = v(x1.core_out) - v(x1.xcore.d1)
    let vds_load = v(x1.xcore.spl) - v(x1.core_out)
    echo "vds_input_{$st}_v = $&vds_input"
    echo "vds_cascode_{$st}_v = $&vds_cascode"
    echo "vds_load_{$st}_v = $&vds_load"
  end
  ac lin 69 170e6 850e6
  let s11 = db(v(p1)-1)
  let gain = db(v(load))
  let sw = vecmax(s11)
  let gmin = vecmin(gain)
  let gmax = vecmax(gain)
  meas ac g500 find gain at=500e6
  set g500_$st = "$&g500"
  set gmin_$st = "$&gmin"
  set gmax_$st = "$&gmax"
  set s11_$st = "$&sw"
end

* pick the worst and the differences
let s11all = vector(4)
let s11all[0] = $s11_0
let s11all[1] = $s11_1
let s11all[2] = $s11_2
let s11all[3] = $s11_3
let s11w = vecmax(s11all)
let step9 = $g500_0 - $g500_1
let step18 = $g500_0 - $g500_2
echo "hg_gain_min_db = $gmin_0"
echo "s11_max_db = $&s11w"
echo "step9_db = $&step9"
echo "step18_db = $&step18"
echo "byp_gain_min_db = $gmin_3"
echo "byp_gain_max_db = $gmax_3"
.endc
.end
