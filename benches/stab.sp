* kohstep stability bench
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

* supply through bond wires
Vdd vdd_pin 0 {vdd}
Lvdd vdd_pin vdd 1n
Lvss vss 0 0.3n

* drive port 1 through the package
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xpackage p1 rfin vss bench_package

* static control lines through kit buffers
XBh1 ghg_in vss vss vdd vdd ghg sky130_fd_sc_hd__buf_2
XBh2 g9_in vss vss vdd vdd g9 sky130_fd_sc_hd__buf_2
XBh3 g18_in vss vss vdd vdd g18 sky130_fd_sc_hd__buf_2
XBh4 byp_in vss vss vdd vdd bypl sky130_fd_sc_hd__buf_2
XBh5 bypb_in vss vss vdd vdd bypb sky130_fd_sc_hd__buf_2
XBh6 ben_in vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBh7 buf_in vss vss vdd vdd buf sky130_fd_sc_hd__buf_2
XBh8 vss vss vss vdd vdd brk sky130_fd_sc_hd__buf_2
XBh9 vss vss vss vdd vdd den sky130_fd_sc_hd__buf_2
Vghg ghg_in 0 {ghg*vdd}
Vg9 g9_in 0 {g9*vdd}
Vg18 g18_in 0 {g18*vdd}
Vbyp byp_in 0 {byp*vdd}
Vbypb bypb_in 0 {(1-byp)*vdd}
Vben ben_in 0 {(1-byp)*vdd}
Vbuf buf_in 0 {(1-byp)*vdd}

* macro, mixer-input load and port 2
X1 vdd vss rfin out detp detn ghg g9 g18 ghg g9 g18 bypl bypb brk ben buf den kohstep
Xload out load detp detn bench_load
Vp2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let kall = vector(4)
let dall = vector(4)
let fall = vector(4)
let kcoarse = vector(4)
let fcoarse = vector(4)

* run the four steps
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

  * sweep the whole range
  sp dec 100 10e6 10e9
  let det = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2 * mag(s_1_2 * s_2_1)))
  let dall[$st] = vecmax(mag(det))
  let kcoarse[$st] = vecmin(k)
  let kleast = kcoarse[$st]
  let index = 0
  while k[index] > kleast
    let index = index + 1
  end

  * refine one coarse step either side of the least K
  * A dip of K can fall between coarse points, as one near 4 GHz did at
  * 20 points a decade, so the least K is taken from the fine sweep.
  let fcoarse[$st] = real(frequency[index])
  let flow = fcoarse[$st] / 1.0233
  let fhigh = fcoarse[$st] * 1.0233
  if flow < 10e6
    let flow = 10e6
  end
  if fhigh > 10e9
    let fhigh = 10e9
  end
  sp lin 41 $&flow $&fhigh
  let det = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2 * mag(s_1_2 * s_2_1)))
  let kfine = vecmin(k)
  let index = 0
  while k[index] > kfine
    let index = index + 1
  end
  let kall[$st] = kfine
  let fall[$st] = real(frequency[index])
  if kcoarse[$st] < kfine
    let kall[$st] = kcoarse[$st]
    let fall[$st] = fcoarse[$st]
  end
  let kstep = kall[$st]
  let fstep = fall[$st]
  let kleast = kcoarse[$st]
  let fleast = fcoarse[$st]
  let dstep = dall[$st]
  echo "stab: step $st, least K $&kstep at $&fstep Hz, coarse $&kleast at $&fleast Hz, greatest |delta| $&dstep"
end

* pick the worst over steps
let khg = kall[0]
let km9 = kall[1]
let km18 = kall[2]
let kbyp = kall[3]
let kmin = vecmin(kall)
let dmaxall = vecmax(dall)
echo "k_hg = $&khg"
echo "k_m9 = $&km9"
echo "k_m18 = $&km18"
echo "k_byp = $&kbyp"
echo "k_min = $&kmin"
echo "delta_max = $&dmaxall"
.endc
.end
