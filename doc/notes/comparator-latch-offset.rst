Comparator offset
=================

The first cut (64 transistors, a tracking preamp) gave an offset sigma of
4.76 mV at tt and 6.17 mV at fast_hot in CI. This note covers the comparator
of 29 transistors described in the comparator design note, which still
misses the 4 mV limit.

Where the offset comes from
---------------------------

A 5 mV step in the gate of one device at a time (local run of the offset
deck at tt, nominal models) gives its weight in the input-referred offset.
The weights below were taken with the final sizes except for the loads
(0.45u/2u then), the latch PMOS pair (4u/0.13u then) and the level-shift
switches (4.5u and 5u then).

==================================  ===========  ======  ==================
Device                              Size         Weight  Sigma, pair (mV)
==================================  ===========  ======  ==================
preamp input pair (M7, M8)          24u/0.3u     1.57    1.8
latch input pair (M14, M15)         4u/0.3u      0.32    0.9
latch NMOS pair (M18, M19)          2u/0.4u      0.10    0.6
latch PMOS pair (M16, M17)          4u/0.25u     0.06    0.2
preamp loads (M9, M10)              1u/4.4u      0.13    0.4
preamp-side switches (M1, M2)       4.5u/0.13u   0.005   0.05
==================================  ===========  ======  ==================

The weight of the preamp pair is above one because only 76% of the input
reaches its gates (C1 against the gate and junction capacitance), and
because the pair's own offset is present through the whole sampling phase
while the signal arrives with the short, 1 ns before the strobe, when the
preamp output has settled to about 90%. The threshold terms add up to about
2.2 mV.

Mismatch runs show more than that, because the kit draws an absolute
2 nm of length and 4 nm of width mismatch on every device, which is large
against the short latch devices and the narrow loads. One sample of 8.4 mV
(local run, seed 8, latch PMOS pair then 4u/0.2u) was rebuilt device by
device with the drawn values of threshold, mobility, width and length. It
split into 2.6 mV from the latch input pair (6.5 nm apart in length),
2.3 mV from the latch PMOS pair (7.8 nm), 1.9 mV from the loads, 0.9 mV from
the preamp pair and 0.5 mV from the drive inverters, which add up to the
8.4 mV. The latch and load terms
reach the input divided by the preamp gain and the 76% of the level shift,
about 3.4 in all.

Attempts
--------

Local runs use the offset deck with the kit's mismatch libraries and seeds
1 to N, two at a time. The rows marked sign-off are
``signoff sim signoff/adc.toml offset --corner tt`` with its 30 samples.

=========================================================  ========  ==========
Design                                                     Samples   Sigma (mV)
=========================================================  ========  ==========
60 fF level shift, 8u/0.5u pair, small latch               10        7.3
300 fF level shift, 24u/0.3u pair, loads 0.45u/2u          14        3.56
loads 1u/4.4u                                              20        3.57
latch inputs 6u/0.4u, PMOS pair 4u/0.3u                    20        3.50
latch inputs 4u/0.8u, PMOS pair 3u/0.6u, loads 1.5u/6.6u   16        5.38
loads 2u/8.8u, latch inputs 4u/0.5u, PMOS pair 6u/0.4u     16        7.42
loads 0.5u/2.2u, latch inputs 2u/0.3u                      16        3.64
final sizes, strobe on time                                16        3.81
final sizes, strobe 1 ns later                             16        3.34
final sizes, 4.5u and 5u level-shift switches (sign-off)   30        4.36
final sizes, 9u and 8u level-shift switches (sign-off)     30        4.44
final sizes, 6.5u level-shift switches (sign-off)          30        4.40
80 fF shift, 2.5u switches, 12u/0.3u pair (sign-off)       30        6.44
80 fF shift, 2.5u switches (sign-off, kept)                30        6.68
=========================================================  ========  ==========

Longer latch devices and larger loads made it worse. Longer latch inputs
kick the preamp outputs harder when the latch tail rises (about 0.2 V
common mode at the strobe), and larger loads slow the preamp, so it settles
less before the decision.

With the 300 fF level shift the sign-off command gave, over 30 samples a
corner (schematic):

==========  ==========  ===================  ====================
Corner      Sigma (mV)  CPU a sample (s),    Decision of +2 mV
                        largest              (ns), median and
                                             slowest
==========  ==========  ===================  ====================
tt          4.40        16.7                 0.83, 1.10
slow_cold   3.36        14.9                 1.23, 1.91
slow_hot    3.15        14.8                 1.54, 2.20
fast_hot    5.76        15.6                 0.72, 1.11
==========  ==========  ===================  ====================

The decision time runs from the strobe to the latch outputs being half a
supply apart, for the +2 mV cycle, with the strobe 1.2 ns after the amplify
phase at every corner. That level shift loaded the shared stages too
heavily (see the note on the comparator load), and the comparator as kept
has an 80 fF level shift with 2.5u switches. It reads 6.68 mV at tt, 5.23
at slow_cold, 5.20 at slow_hot and 8.32 at fast_hot, and the row is missed
at every corner. Earlier runs with 4.5u and 5u level-shift switches gave
3.32, 3.25 and 5.46 mV at slow_cold, slow_hot and fast_hot.

Local runs at fast_hot gave 5.36 mV for these loads and 4.80 and 4.88 mV
with loads of 1u/5.5u and 1u/7u (16 samples). Both longer loads leave the
latch too little gate drive at slow_hot, where a +2 mV decision took 2.8 ns
with 1u/5.5u and never came with 1u/7u.

What is left
------------

The preamp gain is the lever, since it divides the latch and load terms,
and it is held near 4.5 by the triode loads. Their resistance doubles from
tt to slow_hot, so a higher output level at tt would leave the latch input
pair without gate drive at slow_hot (see the note on the preamp load). Kit
resistors (``rhigh``) as loads would spread far less and match better; the
sign-off command's ngspice start-up file already loads their ``r3_cmc``
OSDI model for this kit (read in its generated ``.spiceinit``), so they need
no change to the configuration. The output level still caps such a load
near 17 kohm at 15 uA, a preamp gain near 7 against 4.5, which alone would
not bring fast_hot's 8.3 mV under 4 mV; offset storage on the level-shift
capacitors would. A later strobe would also help, by 12% for 1 ns in the
local runs. Neither was tried.
