* kohstep macro ac for the model fit
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @ROOT@/spice/kohstep.spice
.include @ROOT@/benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0

.include @ROOT@/benches/macro_ac.spice

.control
set num_threads=1

* sweep each step asked for
foreach st @STEPS@
  alterparam ghg=0
  alterparam g9=0
  alterparam g18=0
  alterparam byp=0
  if $st = 0
    alterparam ghg=1
  end
  if $st = 1
    alterparam g9=1
  end
  if $st = 2
    alterparam g18=1
  end
  if $st = 3
    alterparam byp=1
  end
  reset
  op
  let core_level = v(x1.core_out)
  let out_level = v(out)
  echo "level: step $st core_out $&core_level out $&out_level"
  ac lin 69 170e6 850e6
  wrdata macro_ac_{$st}.txt v(load) v(p1)
end
echo "macro_ac: done"
.endc
.end
