Switched-capacitor CMFB convergence
===================================

With the bias settled, the output common mode of stage 1 still needed about
ten clock cycles to come within 20 mV of vcm after a start from zero
(frontend deck, tt), and the settle bench, which reads the fourth sample,
missed by 38 mV.

Cause
-----

Each amplify phase shares the charge of the refreshed capacitors Cs with the
sense capacitors Cc, so it removes only Cs/(Cs + Cc) of the common-mode error.
With Cs = Cc/2 that is a third per cycle. While the outputs sit at a rail the
loop does not regulate cmctl, and the 0.3 pF of PMOS source gates on cmctl
dilutes the charge of Cs further. Shortening those sources to 0.5 um would
cut the gate to a quarter, but it cost 1.4 dB of gain at slow_hot (53.9 dB at
vcm +/- 0.2 V) and was not kept.

Fix
---

Cs is now three times Cc (48 fF against 16 fF a side), so a cycle removes
three quarters of the error. The top plates of both Cs always meet the same
node (vbcm while sampling, cmctl while amplifying), so they share one node
and two PMOS switches. The cell has ten transistors instead of sixteen. The
common mode of stages 1 and 2 now comes within 20 mV of vcm about four cycles
after the bias settles.
