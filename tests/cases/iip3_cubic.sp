Cubic two-tone stage for the IIP3 post-processing test
Vamp amp 0 dc 0
Va1 a1 0 dc 0
Va3 a3 0 dc 0
Bin x 0 V = v(amp) * (sin(2 * 3.141592653589793 * 500e6 * time) + sin(2 * 3.141592653589793 * 510e6 * time))
* Write the cube as a product, because ngspice raises the magnitude of a
* negative base with ^ and so would drop the odd term.
Bout load 0 V = v(a1) * v(x) + v(a3) * v(x) * v(x) * v(x)
Rload load 0 1k

.control
set num_threads=1
set filetype=binary

* high gain, 12 dB and IIP3 of -10 dBm
alter va1 dc = 4
alter va3 dc = -533.3333333333
let amplitude = sqrt(0.1 * 10^(-30 / 10))
alter vamp dc = $&amplitude
tran 5p 120n 0 5p
write iip3_hg_lo.raw v(load)
let amplitude = sqrt(0.1 * 10^(-25 / 10))
alter vamp dc = $&amplitude
tran 5p 120n 0 5p
write iip3_hg_hi.raw v(load)

* 18 dB step, -6 dB and IIP3 of +5 dBm
alter va1 dc = 0.5
alter va3 dc = -2.108185106778920
let amplitude = sqrt(0.1 * 10^(-15 / 10))
alter vamp dc = $&amplitude
tran 5p 120n 0 5p
write iip3_m18_lo.raw v(load)
let amplitude = sqrt(0.1 * 10^(-10 / 10))
alter vamp dc = $&amplitude
tran 5p 120n 0 5p
write iip3_m18_hi.raw v(load)

* tone plan
echo f1 500e6 > iip3.tones
echo f2 510e6 >> iip3.tones
echo t0 10e-9 >> iip3.tones
echo t1 110e-9 >> iip3.tones
echo hg_lo -30 >> iip3.tones
echo hg_hi -25 >> iip3.tones
echo m18_lo -15 >> iip3.tones
echo m18_hi -10 >> iip3.tones
.endc
.end
