NMOS current density depends on finger width
============================================

The first OTA mirrored a 5 um wide bias diode into a single 20 um wide sink.
The sink carried 57 uA where 40 uA was intended, and the output common mode
missed vcm by 65 to 90 mV.

Cause
-----

At equal W/L and gate voltage, ``sg13_lv_nmos`` (L = 1 um, tt) carries about
10 % less current per unit width at 1 um than at 2 um, and 30 % more at
10 um. PMOS shows the same trend, weaker and reversed.

Fix
---

Every mirrored device is built from the same finger width as its reference
(2 um for the vbp mirrors, 5 um for the sinks and the PMOS sources), and the
common-mode reference vbcm is a half-scale replica of one OTA side with a
cascode that holds its sink at the fold voltage. The output common mode is now
within 7 mV of vcm at every corner.
