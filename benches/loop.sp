* kohstep self-bias loop bench
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @ROOT@/spice/kohstep.spice
.include @ROOT@/benches/fixture.spice
.param ghg=1 g9=0 g18=0 byp=0
.param vloop_ac=1 iloop_ac=0

.include @ROOT@/benches/macro_ac.spice

.control
set num_threads=1

* inject at the break in every amplifying step
foreach st 0 1 2
  alterparam ghg=0
  alterparam g9=0
  alterparam g18=0
  if $st = 0
    alterparam ghg=1
  end
  if $st = 1
    alterparam g9=1
  end
  if $st = 2
    alterparam g18=1
  end

  * voltage run, then current run
  foreach run 0 1
    if $run = 0
      alterparam vloop_ac=1
      alterparam iloop_ac=0
    end
    if $run = 1
      alterparam vloop_ac=0
      alterparam iloop_ac=1
    end
    reset

    * The shared fixture drives the antenna, so its source is silenced here.
    alter vs acmag=0
    op
    let core_level = v(x1.core_out)
    let vb_level = v(x1.xcore.vb)
    let divider_level = v(x1.xcore.vb_loop)
    echo "level: step $st run $run core_out $&core_level vb $&vb_level divider $&divider_level"
    ac dec @POINTS@ @FSTART@ @FSTOP@
    wrdata loop_{$st}_{$run}.txt v(x1.xcore.vb) v(x1.xcore.vb_loop) i(v.x1.xcore.vloop)
  end
end
echo "loop: done"
.endc
.end
