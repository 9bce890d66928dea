fast range over one enable and at least 64 periods: current, start-up, vref and edges
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_fast_code}

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice
.param fast_range = 1

.save v(vdd) v(en) v(ck) v(ready) v(xdut.vref) i(vdd)
.csparam supply = {vdd}

.control
* period finder, then 12 us for the start-up and 66 periods
let half = supply/2
* stop once ck has risen for the last edge that is measured
stop when v(ck) > $&half
tran 10n 8u
let rises = 1
while rises < 6
  delete all
  stop when v(ck) < $&half
  resume
  delete all
  stop when v(ck) > $&half
  resume
  let rises = rises + 1
end
delete all
meas tran edge_a when v(ck)=$&half rise=5
meas tran edge_b when v(ck)=$&half rise=6
let stop = 12u + 66*(edge_b - edge_a)
set stop_value = $&stop
reset
tran 10n $stop_value
wrdata fast_top.dat v(en) v(ck) v(ready) v(xdut.vref) i(vdd)
.endc
.end
