* kohstep model two tones
.include @ROOT@/benches/fixture.spice
.include @CARD@
.temp @TEMP@

@CIRCUITS@

.control
pre_osdi @OSDI@
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
write @RAW@ @VECTORS@
echo "model_iip3: done"
.endc
.end
