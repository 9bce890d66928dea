leakage into the rc node from the core with the charge switch off
.include ../spice/core.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p
vvref vref 0 {vdd/3}

* vc from a source: high, so that the latch ends the first charge, then just above vref with the ota on
vvc vc_source 0 pwl(0 0 1u 0 1.2u {vdd} 10u {vdd} 10.2u {1.1*vdd/3})
vmeter vc_source vc 0
xcore vdd 0 en ibias vc vref 0 ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1

.save v(ck) i(vmeter)

.control
tran 10n 40u
meas tran ck_level avg v(ck) from=20u to=40u
meas tran leak avg i(vmeter) from=20u to=40u
let vc_leak_na = -leak*1e9
print vc_leak_na
.endc
.end
