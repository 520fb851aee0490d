Whole converter stops at slow_cold
==================================

In the first CI run of the convert bench, the staircase piece at slow_cold
stopped after 57 clock cycles with "Timestep too small" (time 2.855 us,
timestep 1.25e-21 s, cause unrecorded), so function_corners and startup had
no slow_cold figure. The other three corners and the ramp pieces at
slow_cold ran through.

Cause
-----

Not found in detail. In the amplify phase the preamp side of each
comparator's level shift is held by nothing but the capacitor and the off
switch to vcmi, so ten pairs of nodes float with only gate and junction
capacitance to the rest of the circuit, and the Newton step at one of them
collapsed. The same deck rerun with ``gmin=1e-10`` stopped at the same
instant.

Fix
---

The whole-converter decks add ``rshunt=1e12`` (1 pS from every node to
ground, about 1 pA at the supply, far below the junction leakage). The same
slow_cold staircase then ran to its end, as it also did with trapezoidal
integration in place of gear, which the decks keep for its damping.
