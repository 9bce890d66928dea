.include core.spice
.include ../build/ready_counter/ready_counter.spice

* nominal trim code, the code nearest 32.768 kHz at tt, used by every untrimmed bench
.param nominal_code = 34

* nominal tc code, set before the frequency code; the best code for the combined models' coefficient at tt
.param nominal_tc_code = 10

.subckt rcosc vdd vss en ibias t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 ck ready

xbank vdd vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 rc_bank
xdivider vdd vss en ck vref ref_divider
xcore vdd vss en ibias vc vref ck core
xcounter vdd vss ck en ready ready_counter

* wire estimates
cw_vc vc vss 20f
cw_vref vref vss 10f
cw_ck ck vss 10f
.ends
