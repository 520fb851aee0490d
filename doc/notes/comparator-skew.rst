Comparator skew against the MDAC
================================

The first cut strobed its latch on a preamp that still tracked the input,
so its decision instant sat 249 to 437 ps ahead of the early edge and the
skew bench read 0.64 to 8.34 mV against 3 mV in CI. The comparator now holds
its input on the level-shift capacitors at the MDAC's own edge (see the
comparator design note), so only the two time constants can differ.

Time constants
--------------

When a top-plate switch opens, the charge it leaves on the plate is that of
an input delayed by

    T = Rb * C + Rt * (C + Cp)

where Rb is the input-side switch, C the sampling capacitor, Rt the
plate switch and Cp the capacitance from the plate to ground. The source's
50 ohm is common to both paths and drops out. For stage 1 the MDAC has C =
0.8 pF a side and Cp is mostly the OTA input pair. The comparator has C1 of
80 fF and a Cp of about 95 fF from the preamp gates. Both switch
pairs have the same kind, level and gate drive as the MDAC's, so the two T
track over the corners.

The first sizes, 5 um on the input side and 4.5 um on the preamp side, were
an estimate made before the new stage existed. The skew deck at tt then read
the threshold 2.36 mV high on the rising ramp and 2.38 mV low on the falling
one. The comparator's instant therefore sat 94 ps ahead of the MDAC's, and
its T was the longer of the two.

Widening the switches to 8 um and 9 um overshot at the slow corners. Half
the difference of the two ramps is the timing part of a shift, and half
their sum a part that does not depend on the direction (up to 0.7 mV, not
yet traced). The timing parts came out at -0.51 mV (tt),
-3.17 mV (slow_cold), -1.66 mV (slow_hot) and +0.46 mV (fast_hot), so the
two time constants do not track exactly, and the MDAC's grows more from
fast_hot to slow_cold. Moving the comparator's timing part up by 1.1 mV
balances slow_cold against fast_hot near 2.3 mV, which in resistance lies
39% of the way back to the first sizes, so both switch pairs are now 6.5 um.
They gave 1.93 mV at worst (fast_hot), better than that estimate at the
slow corners.

========================  =================  =================  =================  =================
Switches (input, plate)   tt                 slow_cold          slow_hot           fast_hot
========================  =================  =================  =================  =================
5u, 4.5u                  2.38 (+2.36,       not run            not run            not run
                          -2.38)
8u, 9u                    1.06 (+0.03,       3.42 (-3.42,       1.74 (-1.59,       1.18 (+1.18,
                          +1.06)             +2.93)             +1.74)             +0.27)
6.5u, 6.5u                0.84 (+0.75,       0.68 (-0.62,       0.49 (+0.49,       1.93 (+1.93,
                          -0.84)             +0.68)             -0.03)             -1.38)
6.5u, 6.5u, 46-T clock    0.23 (+0.23,       1.50 (-1.50,       0.42 (+0.11,       0.57 (+0.08,
                          -0.15)             +0.70)             +0.42)             -0.57)
2.5u, 2.5u, 80 fF         0.64 (+0.64,       1.31 (+1.31,       1.01 (+1.01,       0.96 (+0.56,
                          +0.47)             -0.55)             +0.07)             -0.96)
========================  =================  =================  =================  =================

Each entry is skew.error_mv, with the rising and falling shifts in
parentheses, from ``signoff sim signoff/adc.toml skew`` (schematic). The
first row used searches of twelve cycles and took the threshold from all of
a search's decisions. The later runs took 136 to 193 s of CPU a corner.
The last row is the present design with the clock generator of 46
transistors, whose strobe comes 1.09 ns after the amplify phase at tt
instead of 1.20 ns.

The bench
---------

The skew deck runs stage 1 in place with its real load and the transistor
clock generator. After four cycles it runs three successive-approximation
searches of ten cycles each, one decision a cycle:

- a held input, moved between decisions in steps that shrink from 16 mV
  by 0.55 a cycle, which gives the comparator's threshold against a known
  input and, from the residues, the MDAC's gain and branch offsets
- a rising ramp of 25.1 mV/ns whose crossing is moved in steps that shrink
  from 0.6 ns, until the comparator flips
- the same with a falling ramp

The residues of a ramp tell which input the MDAC took, and on that scale the
comparator's threshold has moved by the slope times the difference of the
two sampling instants. ``measure/skew.py`` takes the threshold midway
between the closest inputs decided low and high, and the figure
``skew.error_mv`` is the larger shift of the two ramps. The last steps are
0.07 mV on the held input and 2.8 ps (0.07 mV) on the ramps.

The last row is the comparator as kept, with its level shift brought back to
80 fF for the load of the shared stages (see the note on the comparator
load). Its slow_hot and fast_hot entries come from the CI run of sign-off.
