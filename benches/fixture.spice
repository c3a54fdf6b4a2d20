* kohstep bench fixture

* package from the board-side node p1 to the antenna pin
.subckt bench_package p1 rfin vss
C2 p1 0 0.25p
Lpk p1 p2 2n
Rpk p2 p3 0.21 $ Q of 30 at 500 MHz
C1 p3 0 0.3p
Rbond p3 rfin 0.01
Cpad rfin vss 100f
Cesd rfin vss 150f
.ends bench_package

* mixer-input load and tester pins
.subckt bench_load out load detp detn
Cbig out load 50p $ 10 ns, charges within the walk
Rload load 0 200 noisy=0
Cload load 0 0.5p
Rdetp detp 0 10meg
Cdetp detp 0 20p
Rdetn detn 0 10meg
Cdetn detn 0 20p
.ends bench_load
