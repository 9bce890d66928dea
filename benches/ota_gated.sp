core supply current with the ota gated, enabled and with en low

* trapezoidal integration leaves slowly decaying false currents of tens of nA in the kit's charge models, so gear is used
.options method=gear
.include ../spice/core.spice

* supplies, the core on its own meter
vsup vdd 0 {vdd}
vmeter vdd vdd_core 0

* bias input from its own supply
vibias_supply ibias_supply 0 {vdd}
iibias ibias_supply ibias 200n
ribias ibias_supply ibias 100meg
cibias ibias_supply ibias 1p

* en from 1 us to 135 us
* the deck starts with en low because with vc high and en high the reset delay's xhigh_po resistor
* has a false operating point near -2 kV
ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd} 135u {vdd} 135.002u 0)
ren en_drive en 1k

* vref held on 3 pF
vvref_source vref_source 0 {vdd/3}
rvref vref_source vref 1g
cvref vref 0 3p

* vc high to end the first charge, then down to 1.15 vref at 12 mV/us at 1.8 V, ground with en low
* the ramp stops above vref, because s1 enables the ota on the way down and a crossing would set the latch
vvc vc_source 0 pwl(0 0 1u 0 1.2u {vdd} 10u {vdd} 102.5u {1.15*vdd/3} 135u {1.15*vdd/3} 136u 0)
rvc vc_source vc 1k
cvc vc 0 4p

xcore vdd_core 0 en ibias vc vref 0 ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.save v(vdd) v(vc) v(xcore.ota_en) i(vmeter)

.control
tran 20n 150u
let half = v(vdd)[0]/2
let core_na = i(vmeter)*1e9

* gated, vc from vdd to 0.8 vdd, where s1 draws no crowbar yet
meas tran core_gated_na max core_na from=12u to=40u

* gated, up to 1 us before s1 enables the ota
meas tran t_enabled when v(xcore.ota_en)=$&half rise=1 td=10u
let t_gated_end = t_enabled - 1u
meas tran core_gated_peak_na max core_na from=12u to=$&t_gated_end
meas tran vc_enabled find v(vc) at=$&t_enabled
let s1_falling_vdd = vc_enabled/v(vdd)[0]

* enabled, after settling
meas tran core_on_na avg core_na from=120u to=130u

* en low, from 10 us after it falls
meas tran core_en_low_na avg core_na from=145u to=150u

print s1_falling_vdd
.endc

.end
