frequency times the rc bank's tau at 0, 27 and 70 C, nominal trim code
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice

* the rc bank alone at the same codes, charged by a 1 us ramp through a bench switch and released at
* 5 us; an operating point with vc_alone at the supply can land on a false solution of the xhigh_po
* bodies, and newton can overshoot the tc switch drivers into one, so they start at their levels
xbank_alone vc_alone 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank
vprecharge precharge 0 pwl(0 0 1u {vdd})
vrelease release_drive 0 pwl(0 1 5u 1 5.01u 0)
sprecharge precharge vc_alone release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc_alone)=0

.save v(vdd) v(ck) v(vc_alone)
.csparam supply = {vdd}

.control
let temperatures = vector(3)
let temperatures[0] = 0
let temperatures[1] = 27
let temperatures[2] = 70
let ftau = vector(3)
let index = 0
while index < 3
  let celsius = temperatures[index]
  set celsius_value = $&celsius
  option temp = $celsius_value
  let half = supply/2
  * stop once ck has risen for the last edge that is measured
  stop when v(ck) > $&half
  tran 100n 90u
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
  let level = v(vdd)[length(v(vdd)) - 1]
  let half = level/2
  let third = level/3
  * the second period, from the second ck rise to the third: the first is shortened by the start-up,
  * and the second and third agree to 2e-6 of a period at tt
  meas tran edge_a when v(ck)=$&half rise=2
  meas tran edge_b when v(ck)=$&half rise=3
  meas tran bank_fall when v(vc_alone)=$&third fall=1 from=5.01u
  let tau = (bank_fall - 5.01u)/ln(3)
  let ftau[index] = tau/(edge_b - edge_a)
  let index = index + 1
end
let ratio = ftau/ftau[1] - 1
let ftau_deviation_pct = 100*vecmax(abs(ratio))
let ftau_0c = ftau[0]
let ftau_27c = ftau[1]
let ftau_70c = ftau[2]
print ftau_0c ftau_27c ftau_70c
print ftau_deviation_pct
.endc
.end
