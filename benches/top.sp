top level start-up, three enables, a 2 us and then a 50 ns disable, each in the middle of a discharge
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

* en rises at ten1 and falls at tdis and tdis2, half a period after a ck rise, found by a first short run
.param ten1 = 20u
.param tdis = 300u
.param tdis2 = 600u

* supply ramp with en low
vdd vdd 0 pwl(0 0 10u {vdd})

* en with 2 ns edges
ven en_source 0 pwl(0 0 {ten1} 0 {ten1+2n} {vdd} {tdis} {vdd} {tdis+2n} 0 {tdis+2u} 0 {tdis+2u+2n} {vdd}
+ {tdis2} {vdd} {tdis2+2n} 0 {tdis2+50n} 0 {tdis2+52n} {vdd})

.include harness.spice
* the counter's flip-flops hold their state only with reltol at 1e-5 and steps of 10 ns at most across
* an edge of ck or en. The edges of en are breakpoints of its source, and the pacer below covers ck.
.options reltol=1e-5

* step pacer on nodes of its own. Two sines in quadrature on capacitors hold the truncation-error step
* under 10 ns from the last 30 mV of each discharge to the end of the charge pulse, and the main run
* takes up to 100 ns in the rest of the discharge. The gate is smoothed over 30 ns, because a jump in
* the sines' amplitude stalls the step.
.param pace = 0
bgate gate_raw 0 v = max({vdd} - v(ck), {vdd} * u(v(xdut.vref) + 0.03 - v(xdut.vc))) / {vdd}
rgate gate_raw gate 30k
cgate gate 0 1p
bpace_sin pace_sin 0 v = {pace} * sin(6.2832*time/0.9u) * v(gate)
cpace_sin pace_sin 0 10p
bpace_cos pace_cos 0 v = {pace} * cos(6.2832*time/0.9u) * v(gate)
cpace_cos pace_cos 0 10p

.save v(vdd) v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)

.control
* phase finder, without the pacer: the period and the delay from en to the third ck rise
tran 50n 120u
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran en_rise when v(en)=$&half rise=1
meas tran rise_a when v(ck)=$&half rise=2
meas tran rise_b when v(ck)=$&half rise=3
let period = rise_b - rise_a
let lead = rise_b - en_rise

* about twelve periods in the first enable, eleven in the second and nine in the third, each of which
* starts as the first did
let tdis_new = rise_b + 10*period + period/2
let tdis2_new = tdis_new + 2u + lead + 8*period + period/2
let tstop_new = tdis2_new + 50n + lead + 6*period + period/2
set tdis_value = $&tdis_new
set tdis2_value = $&tdis2_new
set tstop_value = $&tstop_new
alterparam tdis = $tdis_value
alterparam tdis2 = $tdis2_value
alterparam pace = 1
reset
tran 100n $tstop_value

* steps near a femtosecond late in the run need all of the time's digits
set numdgt = 15
wrdata top.dat v(en) v(ck) v(ready) v(xdut.vc) i(vdd) v(xdut.xcore.ota_en)
.endc
.end
