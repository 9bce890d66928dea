rc bank discharge time at every trim code
.include ../spice/rcosc.spice

.param supply = {vdd}
.csparam supply = {vdd}
.csparam charged = 5u
.csparam release = 5.01u

.include trim_pins.spice

.include tc_pins.spice

* slow range
vdd vdd 0 {vdd}
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank

* vc follows a 1 us ramp to the supply through a bench switch until the release, so the string
* starts settled; an operating point or a step with vc at the supply can land on a false solution
* of the xhigh_po bodies
vprecharge precharge 0 pwl(0 0 1u {vdd})
vrelease release_drive 0 pwl(0 1 5u 1 5.01u 0)
sprecharge precharge vc release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc)=0
.save v(vc) v(xbank.bit4_top) v(xbank.fast_bit4_top)

.control
let freq = vector(64)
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

  * steps of up to 300 ns move no code's frequency by more than 0.007 % against 100 ns, and the
  * slowest crossing, code 0 at ss_cold, comes at about 46 us
  tran 100n 52u 0 300n uic

  * crossing of vdd/3 after the release, interpolated between the two samples around it
  let below = (v(vc) lt threshold)*(time gt release)
  let index = floor(length(below)*(1 - mean(below)) + 0.5)
  let before = index - 1
  let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before]) - release

  * a string not charged at the release or outside the rails, or an idle string off vss, voids the run
  meas tran vc_release find v(vc) at=$&charged
  meas tran trim_top find v(xbank.bit4_top) at=$&charged
  meas tran idle_top find v(xbank.fast_bit4_top) at=$&charged
  let valid = (abs(vc_release - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)*(abs(idle_top) lt 0.1)
  let const.freq[code] = valid/(crossing + 0.7u)
  destroy
  let code = code + 1
end

* figures
let step = abs(freq[1,63]/freq[0,62] - 1)*100
let nominal = 0
let code = 0
while code < 64
  if abs(freq[code] - 32768) lt abs(freq[nominal] - 32768)
    let nominal = code
  end
  let code = code + 1
end
let f63 = freq[63]/1000
let f0 = freq[0]/1000
let step_max = vecmax(step)
let step_min = vecmin(step)
echo "bank_f63_khz = $&f63"
echo "bank_f0_khz = $&f0"
echo "bank_max_step_pct = $&step_max"
echo "bank_min_step_pct = $&step_min"
echo "bank_nominal_code = $&nominal"
.endc
.end
