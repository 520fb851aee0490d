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

Static capture latch
--------------------

Held by charge, the high output of the capture latch sat at 1.31 to 1.32 V
with a 1.2 V supply in the whole converter, lifted by the drive's reset
edge, and one of those floating outputs crossing the logic's bridge
threshold took part in a repeatable timestep stop (converter timestep
note). Two weak PMOS keepers (M30, M31, 0.3/0.5 µm) now sit above the NMOS
keepers as a cross-coupled pair, so both outputs are driven from a rail
between decisions. They are gated by the opposite output, so the set
devices never fight them.

The stress bench still read 1.470 V at fast_hot across M27 (gate-source)
and M29 (drain-source) with the keepers, because each set PMOS lifted its
output past the supply through its own overlap capacitance as its drive
rose again, faster than the weak keeper could pull the node back. M26 and
M28 went from 1 to 0.5 µm, which halves that charge. Figures of
``signoff sim signoff/adc.toml stress`` and ``skew`` (schematic):

===========================  =====================  =====================
Capture latch                stress.stage1_v        skew.error_mv
                             (tt, fast_hot)         (tt, slow_hot)
===========================  =====================  =====================
dynamic, M26 and M28 1 µm    1.452, 1.463 V         0.623, 1.797 mV
keepers, M26 and M28 1 µm    1.351, 1.470 V         0.448, 2.086 mV
keepers, M26 and M28 0.5 µm  1.335, 1.441 V         0.628, 2.330 mV
===========================  =====================  =====================

The skew moved by up to 0.5 mV between these versions, within its limit of
3 mV. The skew bench reads d1 10 to 20 ns after each decision, long after
the capture latch has flipped, so the cause of that move was not found and
was not looked into further.
