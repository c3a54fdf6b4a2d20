* kohstep model ac
.include @ROOT@/benches/fixture.spice
.include @CARD@
.temp @TEMP@

@CIRCUITS@

.control
pre_osdi @OSDI@
set num_threads=1
ac lin 69 170e6 850e6
@WRITES@
echo "model_ac: done"
.endc
.end
