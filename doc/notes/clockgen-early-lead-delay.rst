Early-phase delay line in the non-overlap loop
==============================================

The first clock generator made ph1 and ph1e from taps 4 and 0 of a five-stage
delay line behind each non-overlap NOR gate. Its non-overlap came out at
1.12 ns at tt and 1.77 ns at slow_hot against the 0.5 ns of the plan, and the
clock-to-phase delay was 2.2 ns (clockgen bench in the run folder, 1 pF on
every output).

Cause
-----

The NOR gate of one phase waits for the other phase's output to fall, and the
rising edge then ran through the whole 0.3 ns delay line before it reached the
output buffers. Every stage of the line was added to the non-overlap.

Fix
---

Only the falling edge of a main phase needs the delay. Both phases now rise
from tap 1, which is one fast inverter behind the NOR gate, and the main phase
is ``NAND(tap 1, tap 5)``, so it falls with tap 5 while the early phase
(``NAND(tap 1, high)``) falls with tap 1. The complements come from NOR gates
on taps 0 and 4, sized so that they cross mid-rail with their phases. With the
same output buffers the non-overlap is 0.54 ns at tt and the early lead 0.29 ns.
