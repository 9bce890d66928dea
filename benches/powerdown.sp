power-down current and held outputs after one period running
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

.param ten = 5u
.param tdis = 60u
.param tstop = 120u

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {tdis} {vdd} {tdis+2n} 0)

.include harness.spice
.save v(ck) v(ready) v(xdut.vc) i(vdd)

.control
tran 100n 120u
meas tran idd_avg avg i(vdd) from=80u to=120u
meas tran vc_max max v(xdut.vc) from=61u to=120u
meas tran ck_max max v(ck) from=61u to=120u
meas tran vc_discharge_time trig at=60u targ v(xdut.vc) val=0.01 fall=last
let idd_na = -idd_avg*1e9
let held_mv = 1000*((vc_max gt ck_max)*vc_max + (vc_max le ck_max)*ck_max)
let vc_discharge_us = vc_discharge_time*1e6
print idd_na held_mv vc_discharge_us
.endc
.end
