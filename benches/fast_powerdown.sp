power-down current and held outputs after the fast range has run
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_fast_code}

vdd vdd 0 {vdd}

* en with 2 ns edges; fast stays high while en is low, as a part left in the fast range would
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd} 10u {vdd} 10.002u 0)

.include harness.spice
.param fast_range = 1
.save v(ck) v(ready) v(xdut.vc) i(vdd)

.control
tran 100n 60u
meas tran idd_avg avg i(vdd) from=30u to=60u
meas tran vc_max max v(xdut.vc) from=11u to=60u
meas tran ck_max max v(ck) from=11u to=60u
let idd_na = -idd_avg*1e9
let held_mv = 1000*((vc_max gt ck_max)*vc_max + (vc_max le ck_max)*ck_max)
print idd_na held_mv
.endc
.end
