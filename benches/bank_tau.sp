rc bank time constant at one trim code
.param code=35
.include ../spice/rc_bank.spice

.csparam supply = {vdd}

* trim drivers, decoded from the code
vt0 drive0 0 {vdd*(code - 2*floor(code/2))}
vt1 drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 drive2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 drive3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 drive4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 drive5 0 {vdd*floor(code/32)}
rt0 drive0 t0 1k
rt1 drive1 t1 1k
rt2 drive2 t2 1k
rt3 drive3 t3 1k
rt4 drive4 t4 1k
rt5 drive5 t5 1k

xbank vc 0 t0 t1 t2 t3 t4 t5 rc_bank

* the operating point holds vc at the supply, so every string node starts settled
.ic v(vc)={vdd}
.save v(vc) v(xbank.tap11)

.control
let threshold = supply/3
tran 50n 60u

* crossing of vdd/3, interpolated between the two samples around it
let below = v(vc) lt threshold
let index = floor(length(below)*(1 - mean(below)) + 0.5)
let before = index - 1
let crossing = time[before] + (threshold - v(vc)[before])*(time[index] - time[before])/(v(vc)[index] - v(vc)[before])

* a start off the settled divider means the operating point failed, so the figure is withheld
let trim_top = v(xbank.tap11)[0]
let valid = (abs(v(vc)[0] - supply) lt 1m)*(trim_top gt 0)*(trim_top lt supply/2)
if valid
  let tau = crossing/ln(3)*1e6
  echo "bank_tau_us = $&tau"
else
  let start = v(vc)[0]
  echo "bank_tau_us not printed: operating point failed, vc started at $&start V"
end
.endc
.end
