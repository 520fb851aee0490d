Capture latch written through its supplies
==========================================

With the transistor count at 30, the capture latch got four transistors:
two cross-coupled inverters whose supplies were the DAC drives. Both first
versions failed in the offset deck at tt (nominal models).

Cause
-----

With the PMOS sources on gpp and gpn, a falling drive pulled the high node
down only to the PMOS threshold, about 0.62 V with body effect, and the
other inverter took 2.3 ns to flip from there. At 1.08 V it would not have
flipped at all.

With the NMOS sources on gnn and gnp as well, the low side of the capture
latch hung on one latch output through an NMOS that was on. That added the
q node to one output's load and not the other's, so the latch leaned towards
repeating the previous decision, and a +2 mV input was decided low.

Fix
---

The capture latch is now two PMOS that pull q or qb up from vdd while gpp
or gpn is low, and two weak NMOS keepers cross-coupled below them. It loads
only the PMOS drives, whose inverters isolate it from the latch, and flips
about 0.4 ns after the drive falls. The high side is held by charge until
the next decision (see the comparator design note).
