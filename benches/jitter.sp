cycle-to-cycle jitter, an estimate from .noise of the comparator and the rc node
.include ../spice/rcosc.spice
.param trim_code = {nominal_code}
.param supply = {vdd}
.param crossing = {vdd/3}
* timing capacitor of the rc bank
.param c_timing = 4p
.csparam c_timing_farad = {c_timing}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* comparator at the crossing: bias, ota and s2, with vc and vref from sources
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p
xbias vdd 0 en ibias pbias_ota pbias_s1 bias
xota vdd 0 en pbias_ota vc vref ota_out ota
xs2 vdd 0 ota_out cross schmitt_ota
xcross_load cross 0 0 vdd vdd cross_load sky130_fd_sc_hd__inv_1
vvc vc 0 dc {crossing} ac 1
vvref vref 0 dc {vdd/3}

* thermometer: 1 kohm at 27 C that is proportional to absolute temperature, fed with 1 mA
ithermo 0 thermo 1m
rthermo thermo 0 1k tc1={1/300.15}

* the rc bank alone at the nominal code, for its noise and its slope at the crossing
.param trim_t5 = {floor(trim_code/32)}
.param trim_t4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_t3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_t2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_t0 = {trim_code - 2*floor(trim_code/2)}
vt0 t0 0 {trim_t0*vdd}
vt1 t1 0 {trim_t1*vdd}
vt2 t2 0 {trim_t2*vdd}
vt3 t3 0 {trim_t3*vdd}
vt4 t4 0 {trim_t4*vdd}
vt5 t5 0 {trim_t5*vdd}
xbank vc_bank bank_ground t0 t1 t2 t3 t4 t5 rc_bank
vbank_ground bank_ground 0 0 ac 1
.ic v(vc_bank)={vdd}

.control
* results live in the constant plot, so that they outlast each analysis
let level = 0
let third = 0
let half = 0
let tau = 0
let slope = 0
let trip = 0
let low_end = 0
let high_end = 0
let comparator_uv = 0
let rc_node_uv = 0
let gain = 0
let kelvin = 0

* slope of vc at the crossing, from the bank's own discharge
tran 20n 60u
let level = v(vdd)[0]
let kelvin = 300.15*v(thermo)[0]
let third = level/3
meas tran bank_fall when v(vc_bank)=$&third fall=1
let tau = bank_fall/ln(3)
let slope = third/tau

* vc at which the ota output reaches mid-rail
let low_end = third - 0.03
let high_end = third + 0.03
dc vvc $&low_end $&high_end 0.1m
let half = level/2
meas dc trip_vc when v(ota_out)=$&half fall=1
let trip = trip_vc
alter vvc dc = $&trip

* comparator noise at its output, referred to vc by the low-frequency gain, 1 kHz to 100 MHz
* noise below 1 kHz is common to neighbouring cycles and cancels in the cycle-to-cycle figure
ac lin 1 1k 1k
let gain = mag(v(ota_out))
noise v(ota_out) vvc dec 20 1k 100meg
let comparator_uv = onoise_total/gain*1e6

* the kit's xhigh_po gives no thermal noise in .noise, so the rc node is taken at kT/C
let rc_node_uv = sqrt(1.380649e-23*kelvin/c_timing_farad)*1e6

let edge_ns = sqrt(comparator_uv^2 + rc_node_uv^2)*1e-6/slope*1e9
let estimate_ns = sqrt(2)*edge_ns
let slope_mv_us = slope*1e-3
print comparator_uv rc_node_uv slope_mv_us estimate_ns
.endc
.end
