Whole converter stops at slow_cold
==================================

In the first CI run of the convert bench, the staircase piece at slow_cold
stopped after 57 clock cycles with "Timestep too small" (time 2.855 us,
timestep 1.25e-21 s, cause unrecorded), so function_corners and startup had
no slow_cold figure. The other three corners and the ramp pieces at
slow_cold ran through.

Cause
-----

Not found. A likely place is the comparators. In the amplify phase the preamp side of each
comparator's level shift is held by nothing but the capacitor and the off
switch to vcmi, so ten pairs of nodes float with only gate and junction
capacitance to the rest of the circuit, and the Newton step at one of them
collapsed. The same deck rerun with ``gmin=1e-10`` stopped at the same
instant.

What was tried
--------------

The whole-converter decks add ``rshunt=1e12`` (1 pS from every node to
ground, about 1 pA at the supply, far below the junction leakage). The same
slow_cold staircase then ran to its end, as it also did with trapezoidal
integration in place of gear. In the next CI run with the shunts, though,
the staircase at slow_cold ran and the second ramp piece at slow_cold
stopped instead, at 83.6 ns, while the supply was still ramping. The
failure therefore moves with small changes of the numerics and is not
mended. function_corners and startup stay in signoff/pending with the
figures of the other corners. Next steps are a slower supply ramp for the
ramp pieces, and finding the node that collapses (ngspice's own report of
the last timepoint, with the comparators' internal nodes saved).
