* trim pins through 1 kohm; alter sets each level on vt0 .. vt5
* the pins follow a 1 us ramp from zero, because a step on the switch gates at the start of a uic run
* can throw the idle string's short xhigh_po pieces onto a false solution at hundreds of volts
vt0 level0 0 dc 0
vt1 level1 0 dc 0
vt2 level2 0 dc 0
vt3 level3 0 dc 0
vt4 level4 0 dc 0
vt5 level5 0 dc 0
bt0 drive0 0 v = v(level0)*min(time/1u, 1)
bt1 drive1 0 v = v(level1)*min(time/1u, 1)
bt2 drive2 0 v = v(level2)*min(time/1u, 1)
bt3 drive3 0 v = v(level3)*min(time/1u, 1)
bt4 drive4 0 v = v(level4)*min(time/1u, 1)
bt5 drive5 0 v = v(level5)*min(time/1u, 1)
rt0 drive0 t0 1k
rt1 drive1 t1 1k
rt2 drive2 t2 1k
rt3 drive3 t3 1k
rt4 drive4 t4 1k
rt5 drive5 t5 1k
