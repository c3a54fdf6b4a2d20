* ac trial
Vdd vdd 0 {vdd}
Vin in 0 dc 0.6 ac 1
X1 vdd 0 in out lna_core
.control
op
print v(out)
ac dec 10 1e6 1e9
meas ac g find vdb(out) at=1e8
echo "hg_gain_min_db = $&g"
.endc
.end
