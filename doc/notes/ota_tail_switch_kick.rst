Step on pbias_ota when the OTA turns on
=======================================

Symptom
-------

When ``ota_en`` rose, ``pbias_ota`` fell by 26 mV at tt (23 mV at ss_cold,
29 mV at ff_hot). In weak inversion that is enough to double the tail
current for a moment. When ``vc`` crossed ``vref`` 2.3 us later the node was
still 1 mV low, which leaves the tail about 3 % high.

Cause
-----

While the tail switch is open the drains of the tail source sit at VDD and
their channels are in the linear region. When the switch closes the drains
fall by 0.4 to 0.9 V, the channels pinch off, and their charge is drawn
from ``pbias_ota``. The source then had 40 um2 of gate, and the node had
only the gates of the source and of the bias diode, about 0.7 pF.

Fix
---

The source units were shortened from l=2 to l=1, which halves their gate
area, and a pfet capacitor of 100 um2 (about 0.8 pF) was added on
``pbias_ota`` in the bias block. The step is now 7.4 mV at tt, 6.3 mV at
ss_cold and 8.8 mV at ff_hot. ``pbias_s1`` is a separate branch and does not
see the step.
