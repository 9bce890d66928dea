supply current of each block over whole periods at the nominal code
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = {nominal_code}

vdd vdd 0 {vdd}

* the operating point goes straight to source stepping, as in benches/harness.spice
.options noopiter gminsteps=0

* en with 2 ns edges
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

* the top level is wired here rather than taken from rcosc, so that each block's vdd pin
* gets its own 0 V meter; blocks and wire estimates as in spice/rcosc.spice
vmeter_core vdd vdd_core 0
vmeter_divider vdd vdd_divider 0
vmeter_counter vdd vdd_counter 0
vmeter_loads vdd vdd_loads 0
vmeter_bank vdd vdd_bank 0

xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd_bank rc_bank
xtc_invert0 tc0 0 0 vdd_bank vdd_bank tcb0 sky130_fd_sc_hd__inv_1
xtc_invert1 tc1 0 0 vdd_bank vdd_bank tcb1 sky130_fd_sc_hd__inv_1
xtc_invert2 tc2 0 0 vdd_bank vdd_bank tcb2 sky130_fd_sc_hd__inv_1
xtc_invert3 tc3 0 0 vdd_bank vdd_bank tcb3 sky130_fd_sc_hd__inv_1
xfast_invert fast 0 0 vdd_bank vdd_bank fastb sky130_fd_sc_hd__inv_1
xdivider vdd_divider 0 en ck 0 slot near vref ref_divider
xcore vdd_core 0 en ibias vc vref 0 ck near core
xcounter vdd_counter 0 ck en 0 ready slot ready_counter

cw_vc vc 0 20f
cw_vref vref 0 10f
cw_ck ck 0 10f

* sources and loads of benches/harness.spice
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

ren en_source en 1k

.param trim_t5 = {floor(trim_code/32)}
.param trim_t4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_t3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_t2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_t0 = {trim_code - 2*floor(trim_code/2)}
vt0 t0_source 0 {trim_t0*supply}
vt1 t1_source 0 {trim_t1*supply}
vt2 t2_source 0 {trim_t2*supply}
vt3 t3_source 0 {trim_t3*supply}
vt4 t4_source 0 {trim_t4*supply}
vt5 t5_source 0 {trim_t5*supply}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
.include tc_pins.spice

* slow range
vfast fast 0 0

* output loads on their own meter
xck_load ck 0 0 vdd_loads vdd_loads ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f
xready_load ready 0 0 vdd_loads vdd_loads ready_load sky130_fd_sc_hd__inv_1
cready ready 0 20f

.ic v(vc)=0
.save v(vdd) v(ck) i(vdd) i(vmeter_core) i(vmeter_divider) i(vmeter_counter) i(vmeter_loads) i(vmeter_bank)

.control
* a 100 ns step cap as in the typical bench; a flip-flop that flips in a long step adds
* well under a nanoampere at this rate
tran 100n 200u
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran edge_a when v(ck)=$&half rise=2
meas tran edge_b when v(ck)=$&half rise=5
meas tran core_mean avg i(vmeter_core) from=$&edge_a to=$&edge_b
meas tran divider_mean avg i(vmeter_divider) from=$&edge_a to=$&edge_b
meas tran counter_mean avg i(vmeter_counter) from=$&edge_a to=$&edge_b
meas tran loads_mean avg i(vmeter_loads) from=$&edge_a to=$&edge_b
meas tran bank_mean avg i(vmeter_bank) from=$&edge_a to=$&edge_b
meas tran supply_mean avg i(vdd) from=$&edge_a to=$&edge_b
let core_na = core_mean*1e9
let divider_na = divider_mean*1e9
let counter_na = counter_mean*1e9
let bank_na = bank_mean*1e9
let blocks_na = core_na + divider_na + counter_na + bank_na
let loads_na = loads_mean*1e9
let total_na = -supply_mean*1e9
let freq_khz = 3/(edge_b - edge_a)/1000
print core_na divider_na counter_na bank_na blocks_na loads_na total_na freq_khz
.endc
.end
