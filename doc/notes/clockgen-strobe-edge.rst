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

An NMOS driven by the strobe that pulls the hold node down once the strobe
has risen past its threshold, with the series PMOS of the NOR widened to
24 um, brought the rise to 0.29 ns at tt and 0.46 ns at slow_hot. That
regenerative loop alone cost about 300 Newton iterations a clock cycle in
the whole converter (1,609 against 1,310, ``make speed`` at tt), so it was
taken out. The strobe rises in 0.47 ns at tt and 0.73 ns at slow_hot
(clockgen deck). It only starts the latch on a held input, so its edge
moves the decision time and not the sampling instant.
