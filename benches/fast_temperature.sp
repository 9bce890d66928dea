fast range frequency times the fast string's tau at 0, 27 and 70 C, nominal fast code
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_fast_code}

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice
.param fast_range = 1

* the bank alone in the fast range, charged through a bench switch and released at 5 us; its
* complements come from sources, as in the harness's tc pins
xbank_alone vc_alone 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast_alone fastb_alone vdd rc_bank
vfast_alone fast_alone 0 {vdd}
vfastb_alone fastb_alone 0 0
vprecharge precharge 0 pwl(0 0 1u {vdd})
vrelease release_drive 0 pwl(0 1 5u 1 5.01u 0)
sprecharge precharge vc_alone release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc_alone)=0

.save v(vdd) v(ck) v(vc_alone)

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
  tran 10n 7u
  let level = v(vdd)[length(v(vdd)) - 1]
  let half = level/2
  let third = level/3
  meas tran edge_a when v(ck)=$&half rise=4
  meas tran edge_b when v(ck)=$&half rise=5
  meas tran bank_fall when v(vc_alone)=$&third fall=1 from=5.01u
  let tau = (bank_fall - 5.01u)/ln(3)
  let ftau[index] = tau/(edge_b - edge_a)
  let index = index + 1
end
let ratio = ftau/ftau[1] - 1
let fast_ftau_deviation_pct = 100*vecmax(abs(ratio))
let fast_ftau_0c = ftau[0]
let fast_ftau_27c = ftau[1]
let fast_ftau_70c = ftau[2]
print fast_ftau_0c fast_ftau_27c fast_ftau_70c
print fast_ftau_deviation_pct
.endc
.end
