Bootstrap stress at enable
==========================

Seen
----

The stress deck (benches/stress.sp, schematic) runs stage 1 with its clock
generator, bias and stage 2 as load through eight cycles of a full-scale
10 MHz sine. Its post script reads the devices of stage 1 and the clock
generator from the netlist that signoff wrote, and prints the largest
gate-source, gate-drain or drain-source voltage of any thin-oxide device
from the third cycle on. The limit is 1.45 V (1.32 V plus 10%). The
device, the pair and the instant of every device's worst are written to
stress.txt in the run folder, and the ten worst go to the post log.

With the first bootstrap (100 fF boost capacitor) the sampling bootstrap's
bottom plate fell to -0.33 V at tt for about 30 ps each time the switch was
enabled, and mid followed it through M6 to -0.31 V. Figures of
``signoff sim signoff/adc.toml stress`` on the first bootstrap:

========  =========================  ==================  ===============
Corner    Sampling bootstrap         Flip bootstrap      Sampling switch
                                                         Vgs, peak
========  =========================  ==================  ===============
tt        1.517 V (M6 gate-source)   1.483 V (M6 gs)     0.951 V
          1.506 V (M7 drain-source)
fast_hot  1.590 V (M6 gs)            1.553 V (M6 gs)
          1.565 V (M7 ds)
========  =========================  ==================  ===============

Cause
-----

At enable, M6 pulls mid down to the bottom plate and M5 connects the top
plate to the switch gate, which starts at 0 V. M3 has already turned off
(enb falls about 60 ps ahead of en), and M4 stays off until the gate passes
vin plus a threshold, so the bottom plate floats. The charge that the gate
draws moves both plates down by that charge over their own capacitance to
ground, a few tens of femtofarads, whatever the size of the boost
capacitor. The dip also lent the first bootstrap part of its drive: the top
plate fell to 0.79 V, and M2 recharged it from vdd while the gate was still
low.

Attempts
--------

Each attempt ran the stress deck's netlist as signoff wrote it, with only
the bootstrap subcircuit edited, for 250 ns (three cycles read). The
settling figures are ``settle.error_mv`` from the settle deck's netlist so
edited, at slow_hot, where the first bootstrap gives 0.354 mV.

===============================  ========  ==========================  ========  ========
Bootstrap (boost capacitor)      Corner    Worst bootstrap device      Sampling  Settling
                                                                       Vgs peak  slow_hot
===============================  ========  ==========================  ========  ========
NMOS clamp 1u, bottom to vin     tt        1.416 V (M2 gd, M5 ds)      0.889 V
on en (100 fF)                   fast_hot  1.547 V (M2 gd, M5 ds)      0.939 V
NMOS clamp 2u (180 fF)           tt        1.483 V (M2 gd, M5 ds)      0.996 V
M3 4u, 150 fF                    fast_hot  1.590 V (M6 gs)             1.116 V
M3 4u, M5 4u, M6 1u, 150 fF      fast_hot  1.588 V (M6 gs)             1.092 V
37 fF bottom to vss (100 fF)     fast_hot  1.426 V (M6 gs)             0.999 V
54 fF bottom to vss (150 fF)     tt        1.340 V (M8 ds)             1.022 V   1.688 mV
                                 fast_hot  1.410 V (M6 gs)             1.096 V
same, 54 fF on the flip          slow_hot                                        1.079 mV
bootstraps only
27 fF to vss and 27 fF to en     slow_hot                                        1.867 mV
24 fF bottom to gate (220 fF)    fast_hot  1.481 V (M6 gs)             1.066 V   0.375 mV
54 fF bottom to gate (300 fF)    fast_hot  1.410 V (M6 gs)             1.039 V   0.406 mV
54 fF bottom to gate (400 fF)    tt        1.312 V (M6 gs)             1.005 V
                                 fast_hot  1.425 V (M6 gs)             1.094 V
===============================  ========  ==========================  ========  ========

The clamp on en holds the bottom plate (it dips only 4 to 70 mV), but it
lifts the bottom plate towards vin before the gate has charged. The top
plate then runs up to vdd plus vin while the gate is still low, and the
voltage across M2 (gate-drain) and M5 (drain-source), which is vdd even
while the switch is off, grows by the lead. A larger clamp makes the lead
worse. At fast_hot the margin between vdd and 1.45 V is only 0.13 V, so no
clamp size leaves room for both the dip and the lead. A larger M3 does
nothing, since M3 is off before M5 turns on.

A capacitor from the bottom plate to vss holds the plate, but while the
switch is on it hangs on vin through M4, and a flip switch's vin is the
OTA output. 54 fF a unit (216 fF on each of stage 1's outputs, 108 fF more
from stage 2's sampling bootstraps) took stage 1's settling error at
slow_hot from 0.354 to 1.69 mV, over the 1.4 mV limit.

Fix
---

A 54 fF cap_cmim (6 µm by 6 µm) from the bottom plate to the gate. As the
gate rises it hands back to the bottom plate the charge that the top plate
lent it, so the bottom plate stays near vss until M4 turns on. Both of its
plates follow vin while the switch is on, so it adds no load on vin, but it
is gate load for the boost capacitor, which grows from 100 fF to about
400 fF (16 µm by 16 µm) to keep the drive. The sampling switch's peak Vgs
at tt goes from 0.951 V to 1.005 V (84% of vdd). Neither capacitor adds a
transistor, so the whole converter keeps its count, at about 300 µm² of
MIM a bootstrap unit (52 units in the converter).

Figures after the fix
---------------------

From ``signoff sim signoff/adc.toml stress --corner tt,slow_cold,slow_hot,fast_hot``
(schematic), worst device of each part:

=========  =================  ==================  ======================  ===============
Corner     Sampling           Flip bootstrap      Rest of stage 1         Clock generator
           bootstrap                              (comparator)
=========  =================  ==================  ======================  ===============
tt         1.313 V (M6 gs)    1.282 V (M6 gs)     1.451 V (M27 gs)        1.736 V (Ms2b gd)
slow_cold  1.227 V (M6 gs)    1.201 V (M6 gs)     1.333 V (M27 gs)        1.558 V (Ms2b gd)
slow_hot   1.189 V (M6 gs)    1.169 V (M7 ds)     1.311 V (M27 ds)        1.555 V (Ms2b gd)
fast_hot   1.425 V (M6 gs)    1.400 V (M6 gs)     1.463 V (M27 gs)        1.896 V (Ms2b gd)
=========  =================  ==================  ======================  ===============

stress.worst_v is the clock generator's column, and stage 1's own worst
(stress.stage1_v) is the comparator's.

Not fixed here
--------------

The clock generator's hold nodes are kicked beyond the rails. When ph2
rises, stack2 rises with it through Mp2c (32 µm), and the channel of Mp2c
lifts hold2b, which is only weakly held at that moment (Mh2p is turning
off with ph2e and Mh2n is the slow 0.5/0.8 device that sets the strobe
delay), to 1.73 V at tt and 1.90 V at fast_hot. Ms2b and Ms2d then see
that across gate and drain, and Mh2n across drain and source. The ph1 side
is the same (hold1b to 1.71 V at tt). hold1b also dips to -0.32 V as ph1e
and st2 fall while ph1 is still high, putting 1.56 V across Mp1b and Mp1c
(gate-drain). Mending this moves the strobe delay, so it is left for the
clock generator's own design.

In the comparator, the SR latch's M27 (gate-source) and M29
(drain-source) reach 1.451 V at tt and 1.463 V at fast_hot about 1.5 ns
after ph2 rises, when q rises above vdd.
