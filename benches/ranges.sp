enables that alternate the range, fast then slow then fast, the range changed while en is low
.include ../spice/rcosc.spice
.param supply = {vdd}
* code 63, the shortest periods of both ranges, keeps the slow enable short
.param trim_code = 63

vdd vdd 0 {vdd}

* three enables with 2 ns edges: 14 us in the fast range, 270 us in the slow range, which holds
* eight slow periods at ss_cold, and 14 us in the fast range again
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd} 16u {vdd} 16.002u 0 18u 0 18.002u {vdd}
+ 288u {vdd} 288.002u 0 290u 0 290.002u {vdd})

.include harness.spice
.param fast_range = 1
.param fast_change_a = 17u
.param fast_change_b = 289u

.save v(en) v(fast) v(ck) v(ready)

.control
tran 10n 304u
wrdata ranges.dat v(en) v(fast) v(ck) v(ready)
.endc
.end
