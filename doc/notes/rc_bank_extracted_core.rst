Code 63 at 38.9 kHz on the extracted core
=========================================

Symptom
-------

With the core's schematic, the window bench gave code 63 within the
fastest_code row. Once the core was drawn and its extraction took the place of
the schematic, the same bench (``signoff sim signoff/rcosc.toml window --corner
tt``, extracted core) gave 38.89 kHz at code 63, below the row's 39.3 kHz, and
the typical bench gave 32.05 kHz at code 34.

Cause
-----

The drawn wiring of vc and ota_out adds capacitance that the schematic has no
estimate for, because the core's wire-load capacitors were removed. The
comparator delay at code 63 grew to 0.64 us, and vc carries the wiring of the
input pair, S1 and the charge switch.

Fix
---

Every resistor length of the bank was scaled once more by 0.9815 about the
model's length offset of 0.0592 um, which keeps the two-range law. On the
extracted core the window bench now gives 39.60 kHz at code 63. The typical
bench at codes 34, 35 and 36 gives 32.64, 32.84 and 33.04 kHz
(``signoff sim signoff/rcosc.toml typical --corner tt --at
trim_code=34,35,36``), so the nominal code is 35.

Later change
------------

Shortening the reset delay of the charge control (see the note on the charge
pulse on the extracted core) shortened every period by about 0.1 us. The
window bench (extracted core, tt) then gave 39.74 kHz at code 63, still within the fastest_code
row, and the typical bench (extracted core, tt) gave 32.733 kHz at code 34 and
32.934 kHz at code 35, so the nominal code moved back to 34 and the bank was
left as it is.
