comparator window before the crossing and the frequency at code 63
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = 63

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice
.save v(vdd) v(ck) v(xdut.xcore.ota_en) v(xdut.xcore.cross) v(xdut.xcore.ota_out) v(xdut.vc) v(xdut.vref)
.csparam supply = {vdd}

.control
let half = supply/2
* stop once ck has risen for the last edge that is measured
stop when v(ck) > $&half
tran 20n 105u
let rises = 1
while rises < 4
  delete all
  stop when v(ck) < $&half
  resume
  delete all
  stop when v(ck) > $&half
  resume
  let rises = rises + 1
end
delete all
* third discharge; ota_en also rises once when en does
meas tran window_start when v(xdut.xcore.ota_en)=$&half rise=4
meas tran crossing when v(xdut.vc)=v(xdut.vref) fall=1 td=$&window_start
meas tran cross_rise when v(xdut.xcore.cross)=$&half rise=1 td=$&window_start
* the frequency over one whole period, the third, after the start-up has settled
meas tran edge_a when v(ck)=$&half rise=3
meas tran edge_b when v(ck)=$&half rise=4
let freq_khz = 1/(edge_b - edge_a)/1000
let window_us = (crossing - window_start)*1e6
let comparator_delay_us = (cross_rise - crossing)*1e6
print window_us comparator_delay_us freq_khz
.endc
.end
