rc bank alone, discharge time from the supply to a third of it at each code in a range
.include setup.spice

vt0 drive0 0 dc 0
vt1 drive1 0 dc 0
vt2 drive2 0 dc 0
vt3 drive3 0 dc 0
vt4 drive4 0 dc 0
vt5 drive5 0 dc 0
rt0 drive0 t0 1k
rt1 drive1 t1 1k
rt2 drive2 t2 1k
rt3 drive3 t3 1k
rt4 drive4 t4 1k
rt5 drive5 t5 1k

xbank vc 0 t0 t1 t2 t3 t4 t5 rc_bank

* the operating point holds vc at the supply, so every string node starts settled
.ic v(vc)={supply}
.save v(vc) v(xbank.tap11)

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

  tran 100n 60u

  * crossing interpolated between the two samples around it
  let below = v(vc) lt threshold
  let index = floor(length(below)*(1 - mean(below)) + 0.5)
  let before = index - 1
  let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before])

  * a start off the settled string means the operating point failed
  let trim_top = v(xbank.tap11)[0]
  let settled = (abs(v(vc)[0] - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)
  let discharge_ns = crossing*1e9
  echo "bank_settled_$&code = $&settled"
  echo "bank_discharge_ns_$&code = $&discharge_ns"
  destroy
  let code = code + 1
end
.endc
.end
