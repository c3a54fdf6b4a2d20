* kohstep feedback-bank unit resistance

* Give the supply a source, because signoff stops on a deck that never uses
* {vdd} at corners that set it. Nothing here draws from it.
Vdd vdd 0 {vdd}

* Bias one unit near 0 V over its body, where the bank sits
Vt a 0 10m
XRu a 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.4

.control
set num_threads=1
op
let unit_ohm = 10m / abs(i(vt))
echo "unit_ohm = $&unit_ohm"
.endc
.end
