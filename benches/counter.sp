ready counter: rising ck edges to ready, clear and leakage with en low
.include ../build/ready_counter/ready_counter.spice

* fast clock for a short run, the oscillator itself has tck = 30.5 us and tlow = 300 ns
.param tck = 1u
.param tlow = 100n
.param ten = 1u
.param toff = 14u
.param tend = 26u
.param pulses = 12

* supplies
vbench vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* ck
* the source sits high (ck low) before the first pulse and after the last, as the oscillator holds ck low while en is low
vck ck_b 0 pulse({vdd} 0 {ten + tlow} 2n 2n {tck - tlow - 4n} {tck} {pulses})
xck ck_b 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1

* en
ven en_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {toff} {vdd} {toff + 2n} 0)
ren en_src en 1k

xdut vdd_dut 0 ck en 0 ready slot ready_counter

* ready load
xload ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
cload ready 0 20f

.save v(vdd) v(ck) v(en) v(ready) i(vdut)

* the default trtol lets a 0.5 ns step straddle the ck edge and the flops then miss it,
* so the tolerance is tightened rather than the maximum step
.options reltol=1e-4 trtol=1
.tran 10n {tend}

* leakage from 2 us after en falls to the end, cells settled
.csparam leak_from = {toff + 2u}
.csparam leak_to = {tend}
.csparam disabled_from = {toff + 1u}

.control
run
let idd_counter = -i(vdut)
meas tran idd_counter_mean avg idd_counter from=$&leak_from to=$&leak_to
let counter_leak_na = idd_counter_mean * 1e9
print counter_leak_na

let half = v(vdd)[0] / 2
let last = length(time) - 1
let ck_high = v(ck) gt half
let en_high = v(en) gt half
let ready_high = v(ready) gt half

* a ck edge counts while en is high and ready is still low at the crossing
let rising = ck_high[1,last] * (1 - ck_high[0,last - 1]) * en_high[1,last] * (1 - ready_high[1,last])
let ready_edges = mean(rising) * length(rising)
print ready_edges

let late = time ge disabled_from
let ready_while_disabled = mean(late * ready_high) * length(late)
print ready_while_disabled
.endc

.end
