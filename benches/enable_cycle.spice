.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

* en rises at ten1, falls half a period after a ck rise, found by a first short run,
* and rises again tdis_len later; the deck that includes this file sets tdis_len
.param ten1 = 20u
.param tdis = 300u

* supply ramp with en low
vdd vdd 0 pwl(0 0 10u {vdd})

* en with 2 ns edges
ven en_source 0 pwl(0 0 {ten1} 0 {ten1+2n} {vdd} {tdis} {vdd} {tdis+2n} 0 {tdis+tdis_len} 0 {tdis+tdis_len+2n} {vdd})

.include harness.spice
* the counter's flip-flops hold their state only with reltol at 1e-5 and steps of 10 ns at most
.options reltol=1e-5
.save v(vdd) v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)

.control
* phase finder: the period and the time of a rising edge
tran 50n 160u
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran rise_a when v(ck)=$&half rise=3
meas tran rise_b when v(ck)=$&half rise=4
let period = rise_b - rise_a
* the first enable runs about twelve periods, the second eleven after the disable
let tdis_new = rise_b + 9*period + period/2
let tstop_new = tdis_new + 2u + 11*period
set tdis_value = $&tdis_new
set tstop_value = $&tstop_new
alterparam tdis = $tdis_value
reset
tran 10n $tstop_value
wrdata top.dat v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)
.endc
