Mirror ratios across model bins
===============================

Symptom
-------

An S1 starving PMOS of ``w=5 l=4``, meant as ten times a ``w=0.5 l=4`` diode,
carried 22 nA instead of 200 nA, and S1 tripped far too late.

Cause
-----

The kit's MOS models are binned by width and length. ``w=0.5`` and ``w=5``
fall into different bins whose threshold and mobility differ, so the current
does not scale with ``w/l`` across them (a ``w=1`` copy gave 16 nA against
20 nA in the diode).

Fix
---

Every current ratio is made of repeated instances of the device it copies, or
of devices in the same bin and of the same length.
