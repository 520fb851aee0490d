Complement skew of the lean clock generator
===========================================

The first lean clock generator took ph1b from ``NOR(en1, ph1e)``. At tt,
ph1b rose 112 ps before ph1 fell and fell 48 ps after ph1 rose (clockgen
deck, transistors). Taking it instead from an inverter on ph1 gave a steady
lag of 118 ps at tt and 197 ps at slow_cold, above the 171 ps of the first
cut.

Cause
-----

ph1 falls two gates after ph1e (through the hold node and the NAND), so a
complement that rises with ph1e leads it by one gate. An inverter on ph1
starts only once the slow 1.2 pF edge of ph1 has crossed its threshold, so
it lags by a gate delay plus part of that edge.

Fix
---

ph1b from an inverter on a light copy of the ph1 NAND, which takes the same
inputs and switches ahead of ph1 because it drives only the ph1b inverter,
brought the skew to 40 ps at tt and 59 ps at slow_cold. In the whole
converter its sharper 0.6 pF edges cost about 150 Newton iterations a clock
cycle (``make speed``, tt), so it was taken out again and ph1b stays
``NOR(en1, ph1e)``. It leads ph1 by 112 ps at tt and 165 ps at slow_hot
(clockgen deck). The lead is on the side that the switches tolerate: the
bootstrap's gate is discharged a little before its enable falls, and the
sampling instant is the fall of ph1e, ahead of both.
