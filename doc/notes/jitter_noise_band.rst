Jitter estimate inflated by the noise band
==========================================

Symptom
-------

The first jitter bench printed an input-referred comparator noise of 1.6 mV
and a jitter of 99 ns at tt, and the RC node's noise came out as 0.6 uV.

Cause
-----

ngspice's input-referred total divides the output noise by the gain at each
frequency, so above the OTA's bandwidth it integrates noise that never reaches
the output. The kit's res_xhigh_po body is a resistor with a behavioural value,
which ngspice gives no thermal noise.

Fix
---

The bench integrates the OTA's output noise from 1 kHz to 100 MHz and divides
it by the gain at 1 kHz. The RC node is taken at kT/C with the temperature from
a bench thermometer resistor. Noise below 1 kHz is common to neighbouring
cycles, so it is left out of the cycle-to-cycle figure.
