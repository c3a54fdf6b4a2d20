* kohstep macro noise for the model fit
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @ROOT@/spice/kohstep.spice
.include @ROOT@/benches/fixture.spice

.include @ROOT@/benches/macro_noise.spice

.control
set num_threads=1
noise v(load) Vs @NOISE_SWEEP@
setplot previous
wrdata macro_noise.txt inoise_spectrum
echo "macro_noise: done"
.endc
.end
