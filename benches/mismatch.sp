untrimmed frequency at the nominal code, one mismatch sample a run
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice
.save v(vdd) v(ck)
.csparam supply = {vdd}

.control
let half = supply/2
* stop once ck has risen for the last edge that is measured
stop when v(ck) > $&half
tran 100n 75u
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
* the second period, from the second ck rise to the third: the first is shortened by the start-up,
* and the second and third agree to 2e-6 of a period at tt
meas tran edge_a when v(ck)=$&half rise=2
meas tran edge_b when v(ck)=$&half rise=3
let freq_khz = 1/(edge_b - edge_a)/1000
print freq_khz
.endc
.end
