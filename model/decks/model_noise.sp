* kohstep model noise
.include @ROOT@/benches/fixture.spice
.include @CARD@
.temp @TEMP@

@CIRCUITS@

.control
pre_osdi @OSDI@
set num_threads=1
noise v(load_@STEP@) Vs_@STEP@ @NOISE_SWEEP@
setplot previous
wrdata model_noise_@STEP@.txt inoise_spectrum
echo "model_noise: done"
.endc
.end
