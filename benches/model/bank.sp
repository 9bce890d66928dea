rc bank alone, discharge time from the supply to a third of it at each code in a range, either string
.include setup.spice

* the pins follow a 1 us ramp from zero, because a step on the switch gates at the start of a uic run
* can throw the idle string's short xhigh_po pieces onto a false solution at hundreds of volts
vt0 level0 0 dc 0
vt1 level1 0 dc 0
vt2 level2 0 dc 0
vt3 level3 0 dc 0
vt4 level4 0 dc 0
vt5 level5 0 dc 0
bt0 drive0 0 v = v(level0)*min(time/1u, 1)
bt1 drive1 0 v = v(level1)*min(time/1u, 1)
bt2 drive2 0 v = v(level2)*min(time/1u, 1)
bt3 drive3 0 v = v(level3)*min(time/1u, 1)
bt4 drive4 0 v = v(level4)*min(time/1u, 1)
bt5 drive5 0 v = v(level5)*min(time/1u, 1)
rt0 drive0 t0 1k
rt1 drive1 t1 1k
rt2 drive2 t2 1k
rt3 drive3 t3 1k
rt4 drive4 t4 1k
rt5 drive5 t5 1k

vtc0 tc0 0 {supply*trim_tc0}
vtc1 tc1 0 {supply*trim_tc1}
vtc2 tc2 0 {supply*trim_tc2}
vtc3 tc3 0 {supply*trim_tc3}
vtcb0 tcb0 0 {supply*(1 - trim_tc0)}
vtcb1 tcb1 0 {supply*(1 - trim_tc1)}
vtcb2 tcb2 0 {supply*(1 - trim_tc2)}
vtcb3 tcb3 0 {supply*(1 - trim_tc3)}

vdd vdd 0 {supply}
.if (fast_range == 1)
vfast fast 0 {supply}
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast 0 vdd rc_bank
.else
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank
.endif

* vc follows a 1 us ramp to the supply through a bench switch until the release (5 us in the slow
* range), from a start at zero without an operating point, so the string starts settled; an operating
* point or a step with vc at the supply can land on a false solution of the xhigh_po bodies
vprecharge precharge 0 pwl(0 0 1u {supply})
vrelease release_drive 0 pwl(0 1 {charged} 1 {release} 0)
sprecharge precharge vc release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.save v(vc) v(xbank.bit4_top) v(xbank.fast_tc3_top)

.control
let threshold = supply/3
let code = code_first
while code le code_last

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

  * the fast string's discharge lasts about a microsecond from its release at 2 us, so its step is
  * capped at 20 ns
  if fast_range = 1
    tran 20n 5u 0 20n uic
  else
    tran 100n 65u uic
  end

  * crossing after the release, interpolated between the two samples around it
  let below = (v(vc) lt threshold)*(time gt release)
  let index = floor(length(below)*(1 - mean(below)) + 0.5)
  let before = index - 1
  let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before]) - release

  * a string that is not charged at the release, or sits outside the rails, voids the code
  meas tran vc_release find v(vc) at=$&charged
  if fast_range = 1
    meas tran trim_top find v(xbank.fast_tc3_top) at=$&charged
  else
    meas tran trim_top find v(xbank.bit4_top) at=$&charged
  end
  let settled = (abs(vc_release - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)
  let discharge_ns = crossing*1e9
  echo "bank_settled_$&code = $&settled"
  echo "bank_discharge_ns_$&code = $&discharge_ns"
  destroy
  let code = code + 1
end
.endc
.end
