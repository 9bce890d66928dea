top level start-up, three enables, a 2 us and then a 50 ns disable, each in the middle of a discharge
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

* en rises at ten1 and falls at tdis and tdis2, half a period after a ck rise, found by a first short run
.param ten1 = 20u
.param tdis = 300u
.param tdis2 = 600u

* supply ramp with en low
vdd vdd 0 pwl(0 0 10u {vdd})

* en with 2 ns edges
ven en_source 0 pwl(0 0 {ten1} 0 {ten1+2n} {vdd} {tdis} {vdd} {tdis+2n} 0 {tdis+2u} 0 {tdis+2u+2n} {vdd}
+ {tdis2} {vdd} {tdis2+2n} 0 {tdis2+50n} 0 {tdis2+52n} {vdd})

.include harness.spice
* the counter's flip-flops hold their state only with reltol at 1e-5 and steps of 10 ns at most
.options reltol=1e-5

.save v(vdd) v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)
.csparam supply = {vdd}

.control
* phase finder: the period and the delay from en to the third ck rise
let half = supply/2
* stop once ck has risen for the last edge that is measured
stop when v(ck) > $&half
tran 50n 120u
let rises = 1
while rises < 3
  delete all
  stop when v(ck) < $&half
  resume
  delete all
  stop when v(ck) > $&half
  resume
  let rises = rises + 1
end
delete all
meas tran en_rise when v(en)=$&half rise=1
meas tran rise_a when v(ck)=$&half rise=2
meas tran rise_b when v(ck)=$&half rise=3
let period = rise_b - rise_a
let lead = rise_b - en_rise

* about eleven periods in the first enable, three of them after ready for the current, and nine in the
* second and third, each of which starts as the first did
let tdis_new = rise_b + 8*period + period/2
let tdis2_new = tdis_new + 2u + lead + 6*period + period/2
let tstop_new = tdis2_new + 50n + lead + 6*period + period/2
set tdis_value = $&tdis_new
set tdis2_value = $&tdis2_new
set tstop_value = $&tstop_new
alterparam tdis = $tdis_value
alterparam tdis2 = $tdis2_value
reset
tran 10n $tstop_value
wrdata top.dat v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)
.endc
.end
