* shared bench harness: bias source, trim drivers, the oscillator and its output loads
* a deck sets supply (the level of vdd and of the trim pins), trim_code and drives en_source

* newton from a zero guess, and gmin stepping after it, can settle the rc bank on a false solution
* of its xhigh_po bodies at kilovolts, so the operating point goes straight to source stepping
.options noopiter gminsteps=0

* the KLU solver: the top and supply benches at tt took 8 and 15 % less CPU time with it, with their
* figures unchanged to four digits; it is kept out of the other decks, because ngspice runs no .noise with it
* and the gated OTA's bench found a false operating point with it at ss_cold
.options klu

* bias: 200 nA from its own source, 100 Mohm and 1 pF
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en through 1 kohm
ren en_source en 1k

* trim pins through 1 kohm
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

* range pin through 1 kohm, the slow range by default; ngspice keeps the last .param of a name,
* so a deck selects the fast range with .param fast_range = 1 after including this file. the pin
* turns to the other range at fast_change_a and back at fast_change_b, both past any run unless set
.param fast_range = 0
.param fast_change_a = 1
.param fast_change_b = 2
vfast fast_source 0 pwl(0 {fast_range*supply} {fast_change_a} {fast_range*supply}
+ {fast_change_a+2n} {(1-fast_range)*supply} {fast_change_b} {(1-fast_range)*supply}
+ {fast_change_b+2n} {fast_range*supply})
rfast fast_source fast 1k

xdut vdd 0 en ibias t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 fast ck ready rcosc

* output loads, a kit inverter and 20 fF of wire each
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f
xready_load ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
cready ready 0 20f

.ic v(xdut.vc)=0
