Resistive divider for raw-file tests
V1 a 0 dc 0 sin(0.2 1 100e6) ac 1
Vmeter a top 0
R1 top b 3k
R2 b 0 1k

.control
set num_threads=1

* transient plot in both formats
tran 0.1n 20n
set filetype=binary
write divider_binary.raw v(a) v(b) i(vmeter)
set filetype=ascii
write divider_ascii.raw v(a) v(b) i(vmeter)

* complex plot appended to each file
ac lin 3 1e6 1e8
set appendwrite
set filetype=binary
write divider_binary.raw v(a) v(b)
set filetype=ascii
write divider_ascii.raw v(a) v(b)
.endc
.end
