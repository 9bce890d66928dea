fast range cycle-to-cycle jitter, an estimate from .noise of the fast comparator and the fast rc node
.include ../spice/rcosc.spice
.param trim_code = {nominal_code}
.param supply = {vdd}
* fast timing capacitor of the rc bank
.param c_timing = 0.5p
.csparam c_timing_farad = {c_timing}
.csparam period_ns = 977

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vfast fast 0 {vdd}
vfastb fastb 0 0

ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* vc and vref straight from sources, as in the slow range's bench; vramp sweeps vc through the
* crossing at the fast range's slope, about 0.7 mV/ns
vvc vc_dc 0 dc {vdd/3} ac 1
vramp vc vc_dc pwl(0 0 100n 30m 180n -30m)
vvref vref 0 dc {vdd/3}

xcore vdd 0 en ibias vc vref fast ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.option rshunt=1e12 itl1=1000
.nodeset v(xcore.cross)=0 v(xcore.cross_slow)=0 v(xcore.cross_fast)=0 v(xcore.xselect_cross_b)={vdd}
+ v(xcore.xs2_inverted)={vdd} v(xcore.charge)=0 v(xcore.xctrl_charge_b)={vdd} v(ck)={vdd} v(near)={vdd}

ithermo 0 thermo 1m
rthermo thermo 0 1k tc1={1/300.15}

* the rc bank alone in the fast range at the nominal code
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
xbank vc_bank bank_ground t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd rc_bank
vbank_ground bank_ground 0 0 ac 1

* vc_bank charged through a bench switch and released at 200 ns; the switch is open at the
* operating point of the .noise runs, so only the bank makes noise on vc_bank
vprecharge precharge 0 pwl(0 0 50n {vdd})
vrelease release_drive 0 pwl(0 0 1n 1 200n 1 201n 0)
sprecharge precharge vc_bank release_drive 0 bench_switch
.model bench_switch sw vt=0.5 ron=100 roff=1e16
.ic v(vc_bank)=0
* the bank's fast string rests at 0 V, where the tran's operating point otherwise finds a false
* solution of its xhigh_po bodies (about -1.4 kV at tt), and vc_bank then never falls to vdd/3
.nodeset v(vc_bank)=0 v(xbank.vc_fast)=0 v(xbank.fast_base_x1)=0 v(xbank.fast_base_pair)=0
+ v(xbank.fast_base_h1)=0 v(xbank.fast_base_h2)=0 v(xbank.fast_base_h3)=0 v(xbank.fast_base_h4)=0
+ v(xbank.fast_base_h5)=0 v(xbank.fast_base_h6)=0 v(xbank.fast_base_h7)=0 v(xbank.fast_range_top)=0
+ v(xbank.fast_range_x)=0 v(xbank.fast_range_h1)=0 v(xbank.fast_tc3_top)=0 v(xbank.fast_tc3_mid)=0
+ v(xbank.fast_tc2_top)=0 v(xbank.fast_tc2_mid)=0 v(xbank.fast_tc1_top)=0 v(xbank.fast_tc1_mid)=0
+ v(xbank.fast_tc0_top)=0 v(xbank.fast_tc0_mid)=0 v(xbank.fast_bit4_top)=0 v(xbank.fast_bit4_1_x)=0
+ v(xbank.fast_bit4_1)=0 v(xbank.fast_bit4_2_x)=0 v(xbank.fast_bit4_2)=0 v(xbank.fast_bit4_3_x)=0
+ v(xbank.fast_bit4_3)=0 v(xbank.fast_bit4_4_x)=0 v(xbank.fast_step4_top)=0 v(xbank.fast_step4_x)=0
+ v(xbank.fast_bit3_top)=0 v(xbank.fast_bit3_1_x)=0 v(xbank.fast_bit3_1)=0 v(xbank.fast_bit3_2_x)=0
+ v(xbank.fast_step3_top)=0 v(xbank.fast_step3_x)=0 v(xbank.fast_bit2_top)=0 v(xbank.fast_bit2_x)=0
+ v(xbank.fast_step2_top)=0 v(xbank.fast_bit1_top)=0 v(xbank.fast_step1_top)=0
+ v(xbank.fast_bit0_top)=0 v(xbank.fast_step0_top)=0

.control
let level = 0
let third = 0
let half = 0
let kelvin = 0
let slope = 0
let first_trip = 0
let vc_op = 0
let out_op = 0
let change = 0
let gain = 0
let comparator_uv = 0
let rc_node_uv = 0
let rc_bank_noise_uv = 0
let step = 0

* slope of vc at the crossing from the bank's own discharge, and the level of first at which the
* comparator trips as vc ramps through vref
tran 0.2n 2.5u
let level = v(vdd)[0]
let kelvin = 300.15*v(thermo)[0]
let third = level/3
let half = level/2
meas tran bank_fall when v(vc_bank)=$&third fall=1 from=201n
let slope = third/((bank_fall - 201n)/ln(3))
meas tran t_trip when v(xcore.cross_fast)=$&half rise=1
meas tran first_at_trip find v(xcore.xcomparator_fast_first) at=t_trip
let first_trip = first_at_trip

* newton steps on vc with the low-frequency gain, at most 1 mV each, from vc at vref
let vc_op = third
while step < 8
  alter vvc dc = $&vc_op
  op
  let out_op = v(xcore.xcomparator_fast_first)
  ac lin 1 10k 10k
  let gain = mag(v(xcore.xcomparator_fast_first))
  let change = (first_trip - out_op)/gain
  if change gt 1e-3
    let change = 1e-3
  end
  if change lt -1e-3
    let change = -1e-3
  end
  let vc_op = vc_op - change
  let step = step + 1
end
alter vvc dc = $&vc_op
op
let out_op = v(xcore.xcomparator_fast_first)
let vc_offset_mv = (vc_op - third)*1000
print first_trip out_op vc_offset_mv

* first is where the trip is decided, since the second stage has no hysteresis; its noise from
* 30 kHz, a thirty-second of the rate as in the slow range, to 1 GHz is referred to vc by the gain
ac dec 20 30k 1g
let gain = mag(v(xcore.xcomparator_fast_first)[0])
noise v(xcore.xcomparator_fast_first) vvc dec 20 30k 1g
let comparator_uv = onoise_total/gain*1e6
setplot previous

* rc node: the bank's simulated noise and a stand-in for the silent xhigh_po share up to kT/C
noise v(vc_bank) vbank_ground dec 20 30k 1g
let rc_bank_noise_uv = onoise_total*1e6
let rc_equilibrium_uv = sqrt(1.380649e-23*kelvin/c_timing_farad)*1e6
let deficit = rc_equilibrium_uv^2 - rc_bank_noise_uv^2
let rc_standin_uv = sqrt(deficit*(deficit gt 0)) + 0
let rc_node_uv = sqrt(rc_bank_noise_uv^2 + rc_standin_uv^2)

let comparator_ns = sqrt(2)*comparator_uv*1e-6/slope*1e9
let rc_node_ns = sqrt(2)*rc_node_uv*1e-6/slope*1e9
let estimate_ns = sqrt(comparator_ns^2 + rc_node_ns^2)
let jitter_pct = estimate_ns/period_ns*100
let slope_mv_us = slope*1e-3
print gain comparator_uv rc_node_uv rc_bank_noise_uv rc_standin_uv slope_mv_us
print comparator_ns rc_node_ns estimate_ns jitter_pct
.endc
.end
