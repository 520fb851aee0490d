Comparator with two preamp stages and offset storage
====================================================

The comparator of 29 transistors misses comparator_offset_sigma at every
corner (6.68 mV at tt, 8.32 mV at fast_hot), because its latch, behind a
level shift of 0.46 and one preamp of gain 4.2, sees only 1.65 times the
input. We built a second preamp stage and coupled the latch gates to it
through capacitors held at vcmi on the early phase, so that the offsets of
both preamp stages are stored and the latch's offset is divided by the gain
of both. It met the row at tt and slow_cold but not at slow_hot and
fast_hot, it over-stressed the second stage's loads, and its memory at
slow_hot stayed above 0.3 mV, so the converter keeps the comparator of 29
transistors, now with a static capture latch (31 transistors), and the row
stays pending. This note records the attempts, so that the next round
starts from them.

The offset deck used here (kept with the two-stage design, not in the
converter's benches) samples C1 through the MDAC's own switches, starts
from a supply ramp, and after a coarse search runs two fine searches, one
with every test preceded by a decision at +0.3 V and one at -0.3 V. Its
trip points are the mean and the difference of the two (memory). Its
coarse search reaches about ±11 mV, so on the 29-transistor comparator
(memory about 0.55 to 0.65 mV at tt, four local samples) every one of 30
samples at tt failed to converge, and the landed offset deck stays in use.

Attempts
--------

Local runs use the offset deck of the same day with the kit's mismatch
libraries and seeds 1 to N, which are the same draws as the sign-off
command's samples 1 to N for the same netlist. Rows marked sign-off are
``signoff sim signoff/adc.toml offset --corner C --samples 30``. All are
schematic. "Out of range" counts samples whose trip point lay beyond the
deck's coarse search (about ±11 mV).

==================================================  =========  =======  ===============  ============
Design                                              Corner     Samples  Sigma (mV)       Memory (mV)
==================================================  =========  =======  ===============  ============
triode loads, no kick cancellation                  tt         4        1.09             below 0.3
same                                                slow_hot   2        search failed    above 0.9
15 fF from strobeb to each latch gate               tt         30       4.49 of 23,      0.25
                                                                        7 out of range
10 fF from strobeb                                  tt         4        3.0
20 fF from strobeb                                  tt         4        5.4
diode-connected second-stage loads, 15 fF           slow_hot   4        about 4          above 0.35
second-stage loads 0.5u/2u, C3 and C4 80 fF, 15 fF  tt         4        about 5
kit resistors (rhigh) as loads, 13 and 25 kohm,     tt         30       3.87             0.25
15 fF (sign-off)
kit resistors, no kick cancellation                 tt         10       3.13             0.15
triode loads, no kick cancellation (sign-off,       tt         30       1.21             0.25
best)
same (sign-off)                                     fast_hot   30       5.49 of 23,      0.25
                                                                        7 out of range
same (sign-off)                                     slow_hot   30       5.81 (coarse     above 0.75
                                                                        search only)
same, strobe inverter NMOS 0.3u/0.5u (sign-off)     fast_hot   30       5.17 of 27,      0.25
                                                                        3 out of range
same, no ltail reset                                fast_hot   8        3 of 8 beyond    above 0.9
                                                                        the fine search
same, first-stage loads 0.5u/2.2u                   fast_hot   8        no change on     
                                                                        the outliers
same, latch pair 2u/0.3u, 30 fF from each latch     fast_hot   8        about 5, one
gate to ground, second-stage loads 0.5u/2.8u                            out of range
same, C3 and C4 200 fF, 100 fF from each latch      fast_hot   4        all out of the
gate to ground                                                          fine search
same, latch pair 4u/0.13u                           fast_hot   4        outliers 30%
                                                                        smaller
==================================================  =========  =======  ===============  ============

The fast_hot rows with 4 or 8 samples used the samples that lay above 6 mV
or out of range in the best design's sign-off run (9, 12, 18 and 19, or 9,
10, 12, 15, 16, 18, 19 and 20), so they show whether the outliers move.

Kick at the strobe
------------------

The latch gates are coupled to the second stage through C3 and C4, so they
no longer sit on a low impedance. When the strobe rises, ltail goes from
ground to the supply, and the input pair's gate capacitance lifts both
latch gates by about 0.3 V at tt and 0.35 V at slow_hot, and the second
stage's outputs with them. At slow_hot this left the input pair with about
0.43 V of gate drive, and a +2 mV decision took 2.9 to 3.3 ns.

Capacitors from strobeb to each latch gate cancel that kick, since strobeb
falls as ltail rises. With 15 fF the decision at slow_hot came in 1.4 to
1.7 ns, but the offset grew several times (rows above). Strobeb falls
before ltail rises, so the latch gates and the second stage's outputs dip
towards ground first, and the mismatch of the second stage's loads and
pair turns that common step into a differential one of a few millivolts at
the latch. The cancellation was dropped. The kit resistors as loads also
gave a larger offset, because the second stage's outputs then carry less
capacitance of their own and follow the kick further.

Recovery of the second stage
----------------------------

After a decision at ±0.3 V the second stage is driven to its limits (one
output near 0.96 V at slow_hot), and its triode loads, whose resistance
doubles from tt to slow_hot, bring it back with a time constant of about
5 ns. At the end of the next sampling phase 48 mV remained between its
outputs, which the storage capacitors took for offset; it then decayed on
towards the strobe and reached the latch as a signal of about 10 mV, a
trip shift of more than 0.9 mV. Diode-connected loads and the kit
resistors recover within the sampling phase, but both cost offset (rows
above). At slow_hot the memory is therefore still open.

Why fast_hot and slow_hot still miss
------------------------------------

The two stages have a static gain of 6.8 from the input to the latch gates
at fast_hot (nominal models, strobe held off: 0.46 through the level shift,
4.2 and 4.3 in the stages, 0.87 through C3 and C4). The second stage
settles with a time constant of about 1.3 ns, so when the strobe comes,
1.2 ns after the amplify phase in the offset deck, the latch sees only about
3.5 times the input. The review's estimate assumed the static gain.

At the strobe the latch gates then rise by 0.43 V at fast_hot (0.29 to
0.72 V) and lift the second stage's outputs from 0.30 to 0.62 V, while
that stage's common source (tail2) sits at 0.68 V. Its pair leaves
saturation, so for the time the latch decides the stage has little gain
and its mismatch turns the common step into a differential one. At
slow_hot the same kick leaves the latch pair with about 0.4 V of gate
drive, so a +2 mV decision takes 2.7 ns (median of 30 samples), and the
second stage's slow recovery adds the memory described above.

What is left to try: a latch whose gates are not lifted by its tail (a
smaller input pair at minimum length cut the outliers by about 30% and
halved the decision time), a second stage with more headroom over its
outputs, and a later strobe inside the comparator so that both stages
settle.

Storage at the second stage's gates
-----------------------------------

We then moved the storage one stage back. C3 and C4 sat between the first
stage's outputs and the second stage's gates, M35 and M36 held those gates
at vcmi on the early phase, and the second stage drove the latch gates
directly through its triode loads. The first stage's offset is then stored,
and the second stage's offset reaches the input divided by the gain in
front of it. All rows below are schematic, with the capture latch's two
PMOS keepers (M40, M41) and without the ltail reset, 40 transistors. Rows
with fewer than 30 samples ran the offset deck locally with seeds equal to
the sign-off samples, so a sample number means the same draw in every row.

=====================================  =========  =============  ==========================
Second stage pair, C3 and C4           Corner     Samples        Offset (mV) by sample
=====================================  =========  =============  ==========================
8u/0.3u, 50 fF                         tt         1 to 4         9.02, -2.40, -1.72, no
                                                                 convergence
same                                   fast_hot   1 to 4         11.12, -3.59, -3.00, -7.72
24u/0.3u, 150 fF                       tt         30 (sign-off)  19 of 30 did not converge
                                                                 (search B moved 0.52 mV),
                                                                 the rest up to 9.40
8u/0.3u, 150 fF                        tt         1 to 4         7.30, -1.72, -1.20, -3.22
same                                   fast_hot   1 to 4         9.10, -2.69, -2.39, -6.22
4u/0.3u, 150 fF                        tt         1 to 4         no convergence, -2.32,
                                                                 -1.50, -3.60
8u/0.3u, 150 fF, first-stage loads     fast_hot   1 to 4         7.52, -2.40, -1.87, -5.02
0.5u/2.2u
storage at the latch gates as before   fast_hot   1 to 4         -1.20, 3.02, 7.30, 1.43
(39 transistors, for comparison)
=====================================  =========  =============  ==========================

The sign-off row is ``signoff sim signoff/adc.toml offset --corner tt
--samples 30``. The stress bench (``signoff sim signoff/adc.toml stress
--corner tt``) read stage1_v = 1.60 V for the last design of the table,
again on M33 and M34 (gate-drain), so the triode loads still see the latch
gates pulled below ground when the latch resets.

This arrangement was dropped, because the second stage's offset is hardly
divided at the strobe. A transient of sample 1 at tt (24u/0.3u pair) held
17 mV between the latch gates during the early phase with both second-stage
gates at vcmi, which is that stage's offset times its gain of about 4.5.
In the amplify phase the first stage has only about 1 ns before the strobe,
so its outputs had moved by about 2.2 times its input, not 4.2, and C3 and
C4 passed 0.85 of that to the second stage's gates. From the comparator's
input to the second stage's gates the gain at the strobe was therefore
about 0.46 × 2.2 × 0.85 ≈ 0.9, and the second stage's offset reaches the
input almost undivided. A larger second-stage pair adds gate capacitance
that the first stage has to charge in the same nanosecond, so 24u and 4u
both came out worse than 8u. The latch gates did not escape the kick
either. In sample 4 at fast_hot they rose by 0.38 V within 0.1 ns of the
strobe although they sat on the triode loads, whose time constant with the
latch gates is about 0.7 ns.

Latch input pair at minimum length
----------------------------------

With the storage back at the latch gates, the latch's input pair M14 and
M15 went from 4u/0.3u to 4u/0.13u. Its gate capacitance is less than half,
so ltail rising at the strobe lifts the stored latch gates less, and the
second stage stays in saturation while the latch decides. The pair's own
length mismatch grows, but it is divided by the gain of both preamp
stages. The capture latch's keepers are included, 41 transistors.

=========================  ========  ==========================================
Run                        Corner    Result
=========================  ========  ==========================================
seeds 1, 3, 9 and 12       fast_hot  0.98, 0.08, 2.19, 1.80 mV (the design
(local)                              before gave -1.20, 7.30 and out of the
                                     fine search for 9 and 12)
same without the ltail     fast_hot  sample 5 6.70 mV, sample 11 no
reset, seeds 5 and 11                convergence (search A moved 1.05 mV),
(local)                              both failed the search with the reset
30 samples (sign-off)      fast_hot  3.41 mV over 25, 5 beyond the fine
                                     search (memory)
30 samples (sign-off)      tt        2.02 mV over 8, 22 beyond the fine
                                     search (memory)
30 samples (sign-off)      slow_hot  no sample converged
keepers with the 4u/0.3u   tt        2.42, 0.68, 0.08 mV, sample 5 beyond
pair, seeds 1, 2, 3 and 5            the fine search (memory)
(local)
=========================  ========  ==========================================

With the short pair, slow_cold (30 samples, sign-off) converged on 9 of
30 samples (sigma 1.78 mV over those), and the decision took 0.85 ns at tt,
0.60 ns at fast_hot, 1.56 ns at slow_hot and 1.64 ns at slow_cold
(medians). The skew bench read 3.69 mV at tt and 9.21 mV at slow_hot, and
the stress bench 1.418 V at tt and 1.523 V at fast_hot (stage1_v, both on
M33 and M34 gate-drain), all schematic. The short pair fixes the offset at
fast_hot but adds memory at every corner, where the first cut had all 30
samples at tt within 0.38 mV, and it triples the skew. Its cause was not
found in the time of this round, so the 4u/0.3u pair stayed in the two-stage design.

Outcome
-------

The first arrangement (storage at the latch gates, 39 transistors, no
keepers) is the best of this round: sigma 1.20 mV at tt and 1.05 mV at
slow_cold (``--samples 30``), but no converged search at slow_hot (coarse
sigma 5.81 mV), 5.49 mV over 23 samples at fast_hot with 7 out of range,
memory above 0.75 mV at slow_hot, and 1.61 V (tt) and 1.78 V (fast_hot)
gate to drain on the second stage's triode loads M33 and M34 when the
latch reset pulls the latch gates below ground. With the capture latch's
keepers added (41 transistors) 14 of 30 samples at tt failed to converge
and skew at slow_hot read 4.25 mV. What is left to try is a latch whose
gates are not lifted by its own tail as it is strobed, for example a
tail that is not reset to ground, or a latch driven by a low-impedance
stage after the storage.
