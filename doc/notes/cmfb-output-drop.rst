Output common-mode drop at the end of the amplify phase
=======================================================

Stage 1's outputs leave the amplify phase near vcm and, within 0.2 ns of the
rise of ph2b, fall by about 0.4 V together. The common-mode loop cannot
hold them there, because cmctl carries about 5 pF of PMOS source gate against
2 x 61 fF of Cc, so it sees 2.5% of the output common mode while sampling.

Seen
----

All figures below come from copies of the settle deck at tt as signoff
writes it (schematic netlists, transistors, normal clock, constant input
until the step), run with plain ngspice and with stage 1's outputs, fold
nodes, cmctl, the flip switches' nodes and the switch currents saved.

At the rise of ph2b that ends stage 1's eighth amplify phase (402 ns):

=====================  ===============  ====================
Node                   0.4 ns before    0.21 ns after
=====================  ===============  ====================
r1p, r1n               0.410, 0.791 V   0.096, 0.307 V
common mode - vcm      0.3 mV           -398 mV
foldp                  0.141 V          0.086 V
cmctl                  0.779 V          0.758 V
=====================  ===============  ====================

The outputs then recover slowly through the sampling phase: the common mode
is -293 mV at 0.6 ns, -131 mV at 5 ns and -48 mV at 23 ns after the rise of
ph2b, and -69 mV where ph1 falls. The drop is the same every cycle once the
pipe has started (-405, -400, -399 and -398 mV at the ends of amplify
phases 5 to 8).

Cause
-----

The charge that leaves stage 1's output in the 0.4 ns after the rise of ph2b
was read from ammeters on every branch of the output (average of the two
sides, amplify phase 5, positive into the output):

===============================================  ==========
Branch                                           Charge
===============================================  ==========
flip switch (bootstrap, vin on the output)       -73 fC
stage 2's sampling bootstrap (vin on r1p)        -35 fC
stage 2's C1 switch and comparator input         -2.4 fC
OTA                                              +61 fC
CMFB                                             +32 fC
output short                                     +7 fC
===============================================  ==========

So the OTA is not the cause. It pushes current into the outputs as its fold
nodes fall. Inside the flip bootstrap, 61.7 fC of the 73 fC flow through M4
(the switch from vin to the bottom plate of the boost capacitor), peaking at
0.80 mA 50 ps after ph2b rises, and only 1.5 fC through the switch M1. In
stage 2's sampling bootstrap M4 carries 28.3 fC.

This is a short from the bootstrap's input to ground at every turn-off. The
clock generator raises phab 0.11 ns before pha falls. In that time M3 pulls
the bottom plate to ground while en is still high, so M6 ties mid to the
bottom plate, M5 stays on and the gate follows the top plate, which follows
the bottom plate down with the full boost voltage across it. M4 therefore
stays on while the bottom plate is pulled to ground, and the output is
discharged through M4 and M3 until pha falls and M5 lets go of the gate. The
bottom plate reaches -0.11 V on the way. Stage 2's sampling bootstraps do the
same on ph2 and ph2b, and their input is stage 1's output.

Trials on scratch copies
------------------------

The bootstrap cell was not changed. These variants were run on scratch copies
of the deck to find how much of the drop each part of the mechanism gives.
Figures are for the amplify phase that ends at 252 ns (the fifth), common
mode against vcm.

====  ==================================================  ======  ===========  ========
Run   Variant                                             Peak    End of       M4 flip,
                                                                  sampling     stage 2
====  ==================================================  ======  ===========  ========
A     as built                                            -405    -80 mV       62, 28 fC
B     sampling bootstraps enabled by phse                 -389    -79 mV
C     B, and flip bootstraps by the early amplify phase   -324    -76 mV       41, 23 fC
D     C, and the gate discharged from an inverter on en   -275    -75 mV       27, 16 fC
E     C, and M3 driven through two inverters (late)       -180    -70 mV       10, 4 fC
F     as built, but M3 driven late as in E                -306    -75 mV       43, 17 fC
G     A with each output reset to vcm (below)             -295    +2 mV
H     E with each output reset to vcm                     -158    +2 mV
====  ==================================================  ======  ===========  ========

The short is gone only when the boost gate is discharged before M3 grounds
the bottom plate, which needs both an enable that falls ahead of phab (run C
against F) and a late M3 (run E). What remains in run E, about 25 fC a side
into the 150 to 200 fF left on each output once C2 and stage 2's capacitors
are cut off, is the channel and overlap charge of the opening switches
themselves (M1 of the flip switch carries 17.5 fC there). That still moves
the common mode by 170 mV, so a fixed bootstrap alone does not bring the
drop within 30 mV.

Reset to vcm while sampling
---------------------------

Run G replaced the output short by one bootstrapped switch from each output
to vcm (the bootstrap cell at the stage's scale, vin on vcm), enabled by phab
against a new stage port phae, the early copy of the amplify phase. These
two never overlap, so the switch starts to close as soon as ph2b rises, about
0.1 ns earlier than it would against pha. The settle bench then read
cm_excursion_mv = 290.4 and error_mv = 0.0532 at tt, against 0.0378 before
(``signoff sim signoff/adc.toml settle --corner tt``, schematic). The outputs
come back within 20 mV of vcm 0.21 ns after ph2b rises, and the sampling
phase ends within 2 mV of vcm, but the peak is set before the switch has
closed.

It was not kept, because an output held at vcm takes the phase margin of the
gain-boost loops while sampling (stability deck at tt, schematic, each reset
switch as its switch device with the gate at vcm + vdd, the 10 kohm rows on
scratch copies with a resistor in series):

=============================================  =======  =======  =======  =======
Sampling-phase outputs                         Stage 1  Stage 2  Stage 3  Stage 9
=============================================  =======  =======  =======  =======
shorted to each other (as built)               57.2     64.3     68.8     55.9
each to vcm by the bootstrap                   32.8     36.0     39.7     39.7
each to vcm through 10 kohm                    46.3     44.9     43.6     51.1
shorted, and each to vcm through 10 kohm       41.3     41.6     41.9     45.9
=============================================  =======  =======  =======  =======

With the output's common mode at low impedance, the fold node sees only the
cascode's 1/gm, and the boost loop crosses at 74 MHz instead of 34 MHz. A
resistor large enough to keep the margin leaves the outputs to the
capacitively coupled loop again.

Holding cmctl at vbcm while sampling was not tried. cmctl is the state of the
switched-capacitor loop. If it were set to vbcm every cycle, charge
conservation on cmctl through the amplify phase would leave the output common
mode at (1 + Cg/(Cc + Cs)) times the distance between vbcm and the cmctl that
balances the OTA, about 11 times at stage 1 (5 pF against 2 x 61 fF plus
2 x 184 fF), where today the loop integrates that distance away.

Measurement
-----------

The settle bench prints ``cm_excursion_mv``, the largest distance of stage
1's output common mode from vcm from the fall of ph2e that ends amplify
phases 6 to 9 (stage 2 has its sample) to the fall of ph1 that ends the
following sampling phase, in both the normal and the slow-clock run. These
are the cycles after start-up and before the read of the step's residue. The
figure is printed only when all eight windows are found.

Figures as built (``signoff sim signoff/adc.toml settle --corner C``,
schematic):

==========  ===============  ========
Corner      cm_excursion_mv  error_mv
==========  ===============  ========
tt          400.0            0.0378
slow_cold   309.1            0.1045
slow_hot    323.2            0.3545
fast_hot    476.1            0.0015
==========  ===============  ========

As built, the figure is set by the drop above and misses 30 mV at every
corner. The fix belongs in the bootstrap (gate discharged before the bottom
plate is grounded, with an enable ahead of phab, which for the flip switch
needs the early amplify phase brought to the stage) and, for the last
170 mV, in a common-mode path that holds the outputs while the switches open
without loading the boost loops.
