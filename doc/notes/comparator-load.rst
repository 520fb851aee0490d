Comparator load on the shared stages
====================================

With level-shift capacitors of about 300 fF (14 um square) and 6.5 um
level-shift switches, the comparator met its skew row with margin and its
offset row at the slow corners, but the pipe behind it lost gain. The gain
bench at slow_cold read 1.709 to 1.739 for stages 3 to 9 (stage 5 below the
specification's 1.72), and the fits of stages 3 to 8 left residuals of 4.4
to 7.1 mV. At tt the same stages read 1.739 to 1.755 with 2.6 to 4.2 mV of
residual, and the settle bench read 1.31 mV at slow_hot. A 37 fF stand-in
comparator had given 1.777 to 1.782 with residuals under 0.4 mV at tt.

Cause
-----

The preamp side of the level shift is held at vcmi while its stage samples,
so the previous stage's OTA drives the whole capacitor in its amplify
phase. In the shared stages that put 0.29 pF beside the 0.2 pF of sampling
capacitance, more than twice the load the shared OTA was sized for (the
sampling capacitors and 80 fF of first-cut comparator). The OTA then no
longer settles in the phase, and the residue it leaves depends on the level
and the decision, which the straight-line fit sees as residual and a lower
gain.

Fix
---

The level-shift capacitors are back at 80 fF (7.3 um square), and all four
level-shift switches at 2.5 um, which keeps the comparator's input and plate
time constants in the ratio that the skew needs. The trials, each with the
sizes edited into the netlist and run by ``signoff sim signoff/adc.toml
BENCH --corner CORNER`` (schematic):

=====================  ===================  ==========================  =================  ===========
Level shift, switches  Offset sigma (mV)    Gain at slow_cold, stages   Skew (mV)          Settle (mV)
                       tt, fast_hot         3 to 9, largest residual    tt, slow_cold      slow_hot
=====================  ===================  ==========================  =================  ===========
300 fF, 6.5 um         4.40, 5.76           1.709 to 1.739, 7.1 mV      0.23, 1.50         1.31
150 fF, 3 um           4.95, not run        1.751 to 1.763, 2.6 mV      2.67, 2.87         0.57
96 fF, 2 um            not run              not run                     3.71, not run      0.40
96 fF, 3 um            not run              1.762 to 1.770, 1.7 mV      0.57, 1.21         not run
80 fF, 2.5 um (kept)   6.68, 8.32           1.765 to 1.772, 1.4 mV      0.64, 1.31         0.35
=====================  ===================  ==========================  =================  ===========

A preamp pair of half the width (12 um) with the 80 fF level shift read
6.44 and 7.81 mV, so the pair's gate capacitance is not what holds the
offset up.

What is left
------------

The offset row is missed at every corner: 6.68 mV at tt, 5.23 at slow_cold,
5.20 at slow_hot and 8.32 at fast_hot (30 mismatch samples a corner). Three
sigma at fast_hot is 25 mV against the 19.8 mV of redundancy, so a few
comparators in a thousand would leave the residue out of range. The preamp
needs more gain than its triode loads give at every corner (kit resistors as
loads, or a second stage within the transistor budget), or the comparator a
trim.

The kept row's settle figure comes from the CI run of sign-off, which also
read the skew at 1.01 mV (slow_hot) and 0.96 mV (fast_hot).
