Common-mode control moved to the PMOS sources
=============================================

With the CMFB on part of the NMOS sinks, the PMOS current sources had to take
their gate from vbp, which is fixed by the 2u/1u diode at 10 uA.

Cause
-----

At that density a PMOS source needs about 0.25 V to saturate, and the PMOS
stack has only 0.34 V at vcm + 0.2 V and 1.08 V supply. The source or its
cascode was in triode at slow_hot.

Fix
---

The CMFB drives the PMOS sources, which are wide (0.5 uA per square) and
saturate near 0.15 V. The cost is about 0.3 pF of gate on cmctl, which slows
the common-mode loop to 12 to 24 MHz unity gain with 82 to 89 degrees of
phase margin.
