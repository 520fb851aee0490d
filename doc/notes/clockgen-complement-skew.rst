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
cycle (``make speed``, tt), so it was taken out again and ph1b stayed
``NOR(en1, ph1e)``, leading ph1 by 112 ps at tt and 165 ps at slow_hot
(clockgen deck).

That lead is not on a side that the switches tolerate. Every bootstrap
takes its phase as en and the complement as enb, and while enb is high with
en still high, M3 grounds the bottom plate while M5 still ties the gate to
the top plate and M4 is on. The bootstrap's input is then shorted to ground
through M4 and M3 at every turn-off, which takes charge out of stage 1's
output through its flip switches and out of the converter's input through
stage 1's sampling bootstraps. A complement that lags its phase removes
the short, but it moved the comparator's skew from 0.4 to 3.2 mV at tt, so
ph1b stays ``NOR(en1, ph1e)`` (see the note on clock generator stress and
complement order).
