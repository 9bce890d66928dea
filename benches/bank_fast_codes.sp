rc bank discharge time in the fast range at every trim code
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

* the core and the wire estimate load vc in the joined oscillator; 110 fF puts the estimate 1/(t + 100 ns)
* on the fast_trim bench's period at tt, which the bank alone misses by about a sixth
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

  * the step is capped at 10 ns because the whole discharge lasts about a microsecond
  tran 5n 5u 0 10n uic

  * crossing of vdd/3 after the release, interpolated between the two samples around it
  let below = (v(vc) lt threshold)*(time gt release)
  let index = floor(length(below)*(1 - mean(below)) + 0.5)
  let before = index - 1
  let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before]) - release

  * a string not charged at the release or outside the rails, or an idle string off vss, voids the run
  meas tran vc_release find v(vc) at=$&charged
  meas tran trim_top find v(xbank.fast_tc3_top) at=$&charged
  meas tran idle_top find v(xbank.bit4_top) at=$&charged
  let valid = (abs(vc_release - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)*(abs(idle_top) lt 0.1)*(crossing gt 0)
  let const.freq[code] = valid/(crossing + 100n)
  destroy
  let code = code + 1
end

* figures, against 1.024 mhz
let step = abs(freq[1,63]/freq[0,62] - 1)*100
let nominal = 0
let code = 0
while code < 64
  if abs(freq[code] - 1.024e6) lt abs(freq[nominal] - 1.024e6)
    let nominal = code
  end
  let code = code + 1
end
let f63 = freq[63]/1e6
let f0 = freq[0]/1e6
let fnominal = freq[nominal]/1e6
let reach_up = (f63/1.024 - 1)*100
let reach_down = (1 - f0/1.024)*100
let step_max = vecmax(step)
let step_min = vecmin(step)
echo "bank_fast_f63_mhz = $&f63"
echo "bank_fast_f0_mhz = $&f0"
echo "bank_fast_nominal_mhz = $&fnominal"
echo "bank_fast_reach_up_pct = $&reach_up"
echo "bank_fast_reach_down_pct = $&reach_down"
echo "bank_fast_max_step_pct = $&step_max"
echo "bank_fast_min_step_pct = $&step_min"
echo "bank_fast_nominal_code = $&nominal"
.endc
.end
