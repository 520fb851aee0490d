Rising edge of the comparator strobes
=====================================

The strobes of the lean clock generator rose in 0.47 ns (10 to 90 %) into
0.15 pF at tt, against 0.3 ns for the other outputs (clockgen deck,
transistors).

Cause
-----

A strobe is ``NOR(en1b, hold1b)``, and its delay comes from the slow fall of
the hold node, which crosses the NOR threshold at about 0.5 V/ns. The NOR
output follows that ramp.

Fix
---

An NMOS driven by the strobe pulls the hold node down once the strobe has
risen past its threshold, and the series PMOS of the NOR were widened to
24 um. The rise is now 0.29 ns at tt, 0.40 ns at slow_cold and 0.46 ns at
slow_hot. The first part of the ramp, before the feedback NMOS turns on,
still sets the edge at the slow corners. A sharper strobe would need an
inverter pair behind the NOR (four transistors more, over the 50 of the
budget). The strobe only starts the latch, whose decision time is judged at
slow_hot by its own bench.
