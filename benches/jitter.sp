cycle-to-cycle jitter, an estimate from .noise of the comparator ota, s2 and the rc node
.include ../spice/rcosc.spice
.param trim_code = {nominal_code}
.param supply = {vdd}
* timing capacitor of the rc bank
.param c_timing = 4p
.csparam c_timing_farad = {c_timing}
* ota_out is set this far below the s2 trip for the noise, where s2 is still on its low branch
.param margin = 20m
.csparam margin_v = {margin}

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* bias input from its own source
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* vc and vref come straight from sources, because a source resistance would add noise of its own.
* the rc node's noise is added at kT/C below. vramp is zero at the operating point and sweeps vc
* through the crossing in the transient.
vvc vc_dc 0 dc {vdd/3} ac 1
vramp vc vc_dc pwl(0 0 1u 30m 61u -30m)
vvref vref 0 dc {vdd/3}

xcore vdd 0 en ibias vc vref 0 ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

* without a shunt the operating point of the extracted core needs gmin stepping, which drops the
* nodesets below and leaves s2 and the latch in the charge state; 1 Tohm from each node to ground
* lets newton converge from the nodesets and draws at most 2 pA a node; at ss, 0 C and 2.0 V newton
* also needs more than the default 100 iterations
.option rshunt=1e12 itl1=1000

* the latch holds with near high and cross low, and s2 is bistable just below its trip,
* so both start in the discharge state
* inner nets carry the extracted core's names, each block and net joined by an underscore.
* every node of the path from s2 to ck is set, both latch outputs and the range gate of cross
* among them; with s2 and the latch alone newton fails at tt, and gmin stepping drops the
* nodesets and leaves cross high
.nodeset v(xcore.cross)=0 v(xcore.cross_slow)=0 v(xcore.cross_fast)=0 v(xcore.xselect_cross_b)={vdd}
+ v(xcore.xs2_inverted)={vdd} v(xcore.charge)=0 v(xcore.xctrl_charge_b)={vdd} v(ck)={vdd} v(near)={vdd}

* thermometer: 1 kohm at 27 C that is proportional to absolute temperature, fed with 1 mA
ithermo 0 thermo 1m
rthermo thermo 0 1k tc1={1/300.15}

* the rc bank alone at the nominal code, for its slope at the crossing and its own .noise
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
.include tc_pins.spice
xbank vc_bank bank_ground t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank
vbank_ground bank_ground 0 0 ac 1

* vc_bank charged by a 1 us ramp through a bench switch and released at 5 us, because an operating
* point with it at the supply can land on a false solution of the xhigh_po bodies; the switch is
* open at the operating point of the .noise runs, so that only the bank makes noise on vc_bank
vprecharge precharge 0 pwl(0 0 1u {vdd})
vrelease release_drive 0 pwl(0 0 10n 1 5u 1 5.01u 0)
sprecharge precharge vc_bank release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc_bank)=0
* the bank alone rests at 0 V at the noise operating point, where newton from the core's nodesets
* can otherwise reach a false solution of its xhigh_po bodies at some crossings
.nodeset v(vc_bank)=0 v(xbank.vc_slow)=0 v(xbank.base_x1)=0 v(xbank.base_pair)=0 v(xbank.base_h1)=0 v(xbank.base_h2)=0 v(xbank.base_h3)=0
+ v(xbank.base_h4)=0 v(xbank.base_h5)=0 v(xbank.base_h6)=0 v(xbank.base_h7)=0 v(xbank.range_top)=0
+ v(xbank.range_x)=0 v(xbank.range_h1)=0 v(xbank.bit4_top)=0 v(xbank.bit4_1_x)=0 v(xbank.bit4_1)=0
+ v(xbank.bit4_2_x)=0 v(xbank.bit4_2)=0 v(xbank.bit4_3_x)=0 v(xbank.bit4_3)=0 v(xbank.bit4_4_x)=0
+ v(xbank.step4_top)=0 v(xbank.step4_x)=0 v(xbank.bit3_top)=0 v(xbank.bit3_1_x)=0 v(xbank.bit3_1)=0
+ v(xbank.bit3_2_x)=0 v(xbank.step3_top)=0 v(xbank.step3_x)=0 v(xbank.bit2_top)=0 v(xbank.bit2_x)=0
+ v(xbank.step2_top)=0 v(xbank.bit1_top)=0 v(xbank.step1_top)=0 v(xbank.bit0_top)=0
+ v(xbank.step0_top)=0 v(xbank.tc3_top)=0 v(xbank.tc3_mid)=0 v(xbank.tc2_top)=0 v(xbank.tc2_mid)=0
+ v(xbank.tc1_top)=0 v(xbank.tc1_mid)=0 v(xbank.tc0_top)=0 v(xbank.tc0_mid)=0

.control
* results live in the constant plot, so that they outlast each analysis
let level = 0
let third = 0
let half = 0
let kelvin = 0
let slope = 0
let s2_trip = 0
let target = 0
let vc_op = 0
let out_op = 0
let cross_op = 0
let change = 0
let gain = 0
let s2_gain = 0
let comparator_uv = 0
let s2_uv = 0
let rc_node_uv = 0
let rc_bank_noise_uv = 0
let step = 0

* slope of vc at the crossing from the bank's own discharge, and the level of ota_out at which s2
* trips as vc ramps through vref at 1 mV/us
tran 20n 66u
let level = v(vdd)[0]
let kelvin = 300.15*v(thermo)[0]
let third = level/3
let half = level/2
meas tran bank_fall when v(vc_bank)=$&third fall=1 from=5.01u
let slope = third/((bank_fall - 5.01u)/ln(3))
meas tran t_trip when v(xcore.cross)=$&half rise=1
meas tran ota_out_trip find v(xcore.ota_out) at=t_trip
let s2_trip = ota_out_trip

* newton steps on vc with the 1 kHz gain, at most 1 mV each, from vc at vref
let target = s2_trip - margin_v
let vc_op = third
while step < 8
  alter vvc dc = $&vc_op
  op
  let out_op = v(xcore.ota_out)
  ac lin 1 1k 1k
  let gain = mag(v(xcore.ota_out))
  let change = (target - out_op)/gain
  if change gt 1e-3
    let change = 1e-3
  end
  if change lt -1e-3
    let change = -1e-3
  end
  let vc_op = vc_op - change
  let step = step + 1
end

* operating point at the crossing
alter vvc dc = $&vc_op
op
let out_op = v(xcore.ota_out)
let cross_op = v(xcore.cross)
let ck_op = v(ck)
let vc_offset_mv = (vc_op - third)*1000
print out_op cross_op ck_op vc_offset_mv

* gains from vc to ota_out and to the s2 node where the trip is decided
ac dec 20 1k 100meg
set gain_plot = $curplot
let gain = mag(v(xcore.ota_out)[0])
let s2_gain = mag(v(xcore.xs2_n_mid)[0])

* comparator ota: noise at ota_out from 1 kHz to 100 MHz, referred to vc by the 1 kHz gain
* noise below 1 kHz is common to neighbouring cycles and cancels in the cycle-to-cycle figure
noise v(xcore.ota_out) vvc dec 20 1k 100meg
let comparator_uv = onoise_total/gain*1e6
setplot previous
set ota_plot = $curplot

* s2: noise at n_mid less the ota noise that s2 carries there, referred to vc by the 1 kHz gain
* the output of s2 sits at a rail below the trip, so its own gain and noise there are near zero
noise v(xcore.xs2_n_mid) vvc dec 20 1k 100meg
setplot previous
let carried = mag({$gain_plot}.v(xcore.xs2_n_mid)/{$gain_plot}.v(xcore.ota_out))^2 * {$ota_plot}.onoise_spectrum^2
let own = onoise_spectrum^2 - carried
let own = own*(own gt 0)
let points = length(frequency)
let last = points - 1
let below = points - 2
let bands = frequency[1,last] - frequency[0,below]
let power = mean(bands*(own[1,last] + own[0,below])/2)*(points - 1)
let s2_uv = sqrt(power)/s2_gain*1e6

* the high_po bodies and the switches make noise in .noise, but the kit's xhigh_po body is a
* behavioural resistor that makes none; the rc node takes the bank's simulated noise and a stand-in
* for the silent share that brings it up to kT/C, and the simulated noise alone where it is larger
noise v(vc_bank) vbank_ground dec 20 1k 100meg
let rc_bank_noise_uv = onoise_total*1e6
let rc_equilibrium_uv = sqrt(1.380649e-23*kelvin/c_timing_farad)*1e6
let deficit = rc_equilibrium_uv^2 - rc_bank_noise_uv^2
let rc_standin_uv = sqrt(deficit*(deficit gt 0)) + 0
let rc_node_uv = sqrt(rc_bank_noise_uv^2 + rc_standin_uv^2)

* contributors and total, each as cycle-to-cycle rms jitter
let comparator_ns = sqrt(2)*comparator_uv*1e-6/slope*1e9
let s2_ns = sqrt(2)*s2_uv*1e-6/slope*1e9
let rc_node_ns = sqrt(2)*rc_node_uv*1e-6/slope*1e9
let estimate_ns = sqrt(comparator_ns^2 + s2_ns^2 + rc_node_ns^2)
let slope_mv_us = slope*1e-3
print s2_trip gain s2_gain
* the figures stand only with s2 on its low branch at the operating point; otherwise none is printed
* and the row fails
if cross_op lt half
  print comparator_uv s2_uv rc_node_uv rc_bank_noise_uv rc_standin_uv slope_mv_us
  print comparator_ns s2_ns rc_node_ns estimate_ns
else
  echo "jitter: s2 is not on its low branch at the operating point, so no figure is given"
end
.endc
.end
