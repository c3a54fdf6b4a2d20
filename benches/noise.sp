* kohstep noise bench
.include spice/kohstep.spice
.include benches/fixture.spice

.include benches/macro_noise.spice

.control
set num_threads=1

* run .noise around 500 MHz
noise v(load) Vs lin 3 490e6 510e6
setplot noise1
let f500 = frequency[1]
let inoise500 = inoise_spectrum[1]

* refer to a 50 ohm source at 290 K
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf500 = 10 * log10(1 + inoise500^2 / source_psd)
echo "noise: input noise $&inoise500 V/rtHz at $&f500 Hz"
if abs(f500 - 500e6) < 1 & inoise500 > 0
  echo "hg_nf_db = $&nf500"
end
.endc
.end
