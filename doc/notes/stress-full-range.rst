Stress with a full-range input
==============================

Seen
----

The stress bench (``benches/stress.sp``) drives a 10 MHz sine on the 50 ns
clock, exactly half the sampling rate, so every sample sits near ±0.178 V
and stage 1's residue stays near mid-scale. On that deck the stress row
reads 1.441 V at fast_hot (schematic, CI run of c2bf00c) and is met.

With a full-range input the row fails at fast_hot: stage 1's comparator
preamp loads see more than 1.45 V from gate to drain. The project has no
run of its own with such an input; the case is the one of the design
review, finding R5-2, and no figure of it is given here.

Cause
-----

As read in the design review (R5-2): after a large input, the preamp output
is pulled below ground after the strobe while the load's gate sits at vdd.
The deck's stimulus never takes stage 1 there, so the row as built does not
see it.

Fix
---

Not built. The review's fix is a stress input whose samples reach ±0.39 V
and lie near each threshold (R5-10), stage 2's cells in the figure, and the
circuits mended where they overstep (the bootstrap release of R5-3 among
them). Listed in signoff/pending under stress_full_range.
