fast range from a supply ramp, one enable and at least 64 periods: current, start-up, vref and edges
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_fast_code}

* supply ramp with en low, en with 2 ns edges
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 12u 0 12.002u {vdd})

.include harness.spice
.param fast_range = 1
* the counter's flip-flops hold their state only with reltol at 1e-5
.options reltol=1e-5

.save v(vdd) v(en) v(ck) v(ready) v(xdut.vref) i(vdd)

.control
* 64 whole periods after start-up at ss_cold, where the untrimmed period is longest
tran 5n 110u
wrdata fast_top.dat v(en) v(ck) v(ready) v(xdut.vref) i(vdd)
.endc
.end
