rc bank discharge time in the fast range from the supply to a third of it at every trim code, for the fit of the fast string's scale factors
.include ../spice/rcosc.spice

.param supply = {vdd}
.csparam supply = {vdd}
.csparam charged = 3u
.csparam release = 3.00005u

.include trim_pins.spice

.include tc_pins.spice

* fast range
vdd vdd 0 {vdd}
vfast fast 0 {vdd}
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast 0 vdd rc_bank

* the joined oscillator's load on vc, as in the bank_fast_codes bench, so the fit weighs the 100 ns of
* core delay and charge pulse against the discharge that the oscillator sees
cjoined vc 0 110f

* vc follows a 1 us ramp to the supply through a bench switch until the release, so the string
* starts settled; an operating point or a step with vc at the supply can land on a false solution
* of the xhigh_po bodies
vprecharge precharge 0 pwl(0 0 1u {vdd})
vrelease release_drive 0 pwl(0 1 3u 1 3.0001u 0)
sprecharge precharge vc release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc)=0
.save v(vc) v(xbank.fast_tc3_top) v(xbank.bit4_top)

.control
let threshold = supply/3
let code = 0
while code < 64

  * trim pins from the code
  let rest = code
  let level = supply*(rest - 2*floor(rest/2))
  alter vt0 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt1 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt2 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt3 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt4 dc = $&level
  let rest = floor(rest/2)
  let level = supply*rest
  alter vt5 dc = $&level

  * the step is capped at 10 ns because the whole discharge lasts about a microsecond
  tran 5n 5u 0 10n uic

  * crossing of a third of the supply after the release, between the two samples around it
  let below = (v(vc) lt threshold)*(time gt release)
  let index = floor(length(below)*(1 - mean(below)) + 0.5)
  let before = index - 1
  let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before]) - release

  * a string not charged at the release or outside the rails, or an idle string off vss, voids the code
  meas tran vc_release find v(vc) at=$&charged
  meas tran trim_top find v(xbank.fast_tc3_top) at=$&charged
  meas tran idle_top find v(xbank.bit4_top) at=$&charged
  let settled = (abs(vc_release - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)*(abs(idle_top) lt 0.1)*(crossing gt 0)
  let discharge_ns = crossing*1e9
  echo "bank_settled_$&code = $&settled"
  echo "bank_discharge_ns_$&code = $&discharge_ns"
  destroy
  let code = code + 1
end
.endc
.end
