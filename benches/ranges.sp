enables that alternate the range, fast then slow then fast, the range changed while en is low
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

* supply ramp with en low
vdd vdd 0 pwl(0 0 10u {vdd})

* three enables with 2 ns edges: 20 us in the fast range, 340 us in the slow range, which holds
* eight slow periods at ss_cold, and 20 us in the fast range again
ven en_source 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0 34u 0 34.002u {vdd}
+ 374u {vdd} 374.002u 0 376u 0 376.002u {vdd})

.include harness.spice
.param fast_range = 1
.param fast_change_a = 33u
.param fast_change_b = 375u
* the counter's flip-flops hold their state only with reltol at 1e-5 and steps of 10 ns at most
.options reltol=1e-5

.save v(en) v(fast) v(ck) v(ready)

.control
tran 10n 396u
wrdata ranges.dat v(en) v(fast) v(ck) v(ready)
.endc
.end
