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
  sp dec 20 10e6 10e9

  * compute Rollet K and the determinant
  let det = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2 * mag(s_1_2 * s_2_1))
  let dmag = mag(det)

  * find the least K
  let index = 0
  let worst = 0
  while index < length(k)
    if k[index] < k[worst]
      let worst = index
    end
    let index = index + 1
  end
  let fworst = real(frequency[worst])
  let kworst = k[worst]
  let dmax = vecmax(dmag)
  echo "stab: step $st, least K $&kworst at $&fworst Hz, greatest |delta| $&dmax"
  let kall[$st] = kworst
  let dall[$st] = dmax
end

* pick the worst over steps
let kmin = vecmin(kall)
let dmaxall = vecmax(dall)
echo "k_min = $&kmin"
echo "delta_max = $&dmaxall"
.endc
.end
