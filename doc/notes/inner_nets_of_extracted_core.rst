Block benches probing the extracted core by schematic names
===========================================================

Symptom
-------

Once the core's cell took its layout key, the jitter row printed 203,172 ns at
tt in the CI run of ``signoff run signoff/rcosc.toml``, with an S2 gain of
3.6e-5 from vc. The offset and settling benches still printed figures, but
their probes of the OTA's inner nets were not taken.

Cause
-----

Two faults stacked up.

- The benches named inner nets the schematic's way (``xcore.xota.mirror``,
  ``xcore.xs2.n_mid``). Magic names them ``xota_mirror`` and ``xs2_n_mid`` in
  the extracted core, so ngspice found no such vector; in a control block that
  leaves a ``let`` or a print undone without stopping the run, and a
  ``.nodeset`` on a missing node is dropped.
- With the names mended, the jitter bench's operating point of the extracted
  core still went through gmin stepping, which releases the nodesets. S2 and
  the latch came out in the charge state (cross high), where S2's gain from vc
  is near zero, so its input-referred noise came out enormous.

Fix
---

The three benches probe the extracted names, with a comment that says so. The
jitter bench sets ``rshunt=1e12`` (1 Tohm from every node to ground, at most
2 pA a node), with which Newton converges from the nodesets: cross sits at
5 nV and S2's gain at the crossing is 248 at tt. ``signoff sim
signoff/rcosc.toml jitter --corner tt,ss_cold,ff_hot`` (extracted core) then
gave estimates of 4.96, 7.01 and 3.56 ns, and ``ota_offset`` at tt gave a sigma
of 2.20 mV over 30 samples.

The run at the crossings (see the crossings document) found the same fault at
ss, 0 C and 2.0 V, where Newton needed more than its default 100 iterations.
The bench now sets ``itl1=1000`` as well, and prints its noise figures only
when S2 sits on its low branch at the operating point, so that a wrong state
fails the row rather than giving a number.
