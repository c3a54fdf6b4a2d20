* kohstep datasheet curves
.include spice/kohstep.spice
.include benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

.include benches/macro_ac.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the high-gain noise figure
noise v(load) Vs dec 40 100e6 2e9
setplot noise1
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_psd)
wrdata curve_nf.txt nf_db
echo "curves: noise written"
* sweep the four steps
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
  ac dec 40 50e6 3e9
  let s11_db = db(v(p1)-1)
  let gain_db = db(v(load))
  set curve_file = curve_step_{$st}.txt
  wrdata $curve_file gain_db s11_db
  echo "curves: step $st written"
end

echo "curve_sets = 5"
.endc
.end
