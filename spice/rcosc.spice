.include core.spice
.include ../build/ready_counter/ready_counter.spice

* nominal trim code, the code nearest 32.768 kHz at tt, used by every untrimmed bench
.param nominal_code = 35

* nominal fast code, the code nearest 1.024 MHz at tt in the fast range, used by its untrimmed benches
.param nominal_fast_code = 35

* nominal tc code, set before the frequency code; the best code for the combined models' coefficient at tt
.param nominal_tc_code = 10

.subckt rcosc vdd vss en ibias t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 fast ck ready

xbank vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd rc_bank

* complements of the tc pins for the bank's pair switches, static
xtc_invert0 tc0 vss vss vdd vdd tcb0 sky130_fd_sc_hd__inv_1
xtc_invert1 tc1 vss vss vdd vdd tcb1 sky130_fd_sc_hd__inv_1
xtc_invert2 tc2 vss vss vdd vdd tcb2 sky130_fd_sc_hd__inv_1
xtc_invert3 tc3 vss vss vdd vdd tcb3 sky130_fd_sc_hd__inv_1

* complement of fast for the bank's range gates, static while en is high
xfast_invert fast vss vss vdd vdd fastb sky130_fd_sc_hd__inv_1

xdivider vdd vss en ck fast slot near vref ref_divider
xcore vdd vss en ibias vc vref fast ck near core
xcounter vdd vss ck en fast ready slot ready_counter

* wire estimates
cw_vc vc vss 20f
cw_vref vref vss 10f
cw_ck ck vss 10f
.ends
