* kohstep model known answers
* Every instance is driven from an ideal source on rfin. The feedback is
* left open (1 Gohm into 1 pF), so the amplifier is gm k / gout into the
* follower's gain, -4 here. Large capacitors stay at 1 uF and the coupling
* at 1 ms, because farads and seconds make the transient matrix singular.
.model known kohstep_lna (
+ gin_hg=1e-3 cin_hg=1e-12 rin1_hg=100 cin1_hg=1e-12
+ rf_hg=1e9 cfb_hg=1e-12 cfp_hg=0
+ k_hg=0.5 gm_hg=0.1 tz_hg=0 tp_hg=0 gout_hg=0.01 cout_hg=0 rout1_hg=100 cout1_hg=0
+ cbt_hg=0 cco_hg=0 gamma_hg=0 g3_hg=-1
+ buf_gain=0.8 buf_th=1e-3 buf_tz=0 buf_tp=0 buf_noise=0
+ gin_byp=0 cin_byp=0 cin1_byp=0 gser_byp=0.01 cser_byp=0 cser1_byp=0
+ gout_byp=0.01 cout_byp=0 cout1_byp=0 )

* RF of 1 kohm into 1 kohm on core_out, nothing else noisy
.model quiet kohstep_lna (
+ rf_hg=1000 cfb_hg=1e-6 k_hg=1 gm_hg=1e-12 gamma_hg=0 gout_hg=1e-3 buf_gain=0.8 buf_th=1e-3 )

* drain noise alone, white 0.5 and added 1.0 at 500 MHz falling as 1/f
.model drain kohstep_lna (
+ rf_hg=1e12 cfb_hg=1e-6 k_hg=1 gm_hg=0.01 gamma_hg=0.5 gammax_hg=1 alpha_hg=1 f0=500e6
+ gout_hg=1e-3 buf_gain=0.8 buf_th=1e-3 )

* follower noise alone, 1 nV/rtHz
.model follower kohstep_lna (
+ rf_hg=1e12 cfb_hg=1e-6 k_hg=1 gm_hg=1e-12 gamma_hg=0 gout_hg=1e-3 buf_gain=0.8 buf_th=1e-3 buf_noise=1e-18 )

.temp 27
Vin in 0 dc 0 ac 1
N1 in out known step=0
Vbyp inb 0 dc 0 ac 1
N2 inb outb known step=3
Vquiet inq 0 dc 0 ac 0
N3 inq outq quiet step=0
Vfollow inf 0 dc 0 ac 0
N4 inf outf follower step=0
Vdrain ind 0 dc 0 ac 0
N6 ind outd drain step=0

* two tones of 10 mV each
Vt1 t1 0 dc 0 sin(0 10m 500e6)
Vt2 tin t1 dc 0 sin(0 10m 510e6)
N5 tin tout known step=0

.control
pre_osdi @OSDI@
set num_threads=1
ac lin 3 500e6 1000e6
let yin = -i(Vin)
wrdata known_ac.txt v(out) yin v(outb)
noise v(outq) Vquiet lin 2 500e6 1000e6
setplot previous
wrdata known_quiet.txt onoise_spectrum
noise v(outf) Vfollow lin 2 500e6 1000e6
setplot previous
wrdata known_follower.txt onoise_spectrum
noise v(outd) Vdrain lin 2 500e6 1000e6
setplot previous
wrdata known_drain.txt onoise_spectrum
tran 20p 200n 0 20p
write known_tones.raw v(tin) v(tout)
.endc
.end
