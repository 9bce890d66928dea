oscillator at the nominal code, start-up and a few periods after en rises
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.include harness.spice
.save v(en) v(ck) i(vdd)

.control
* a 100 ns step cap, because ready is not judged here and the counter's state does not reach ck
tran 100n 180u
wrdata typical.dat v(en) v(ck) i(vdd)
.endc
.end
