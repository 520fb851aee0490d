Clock generator stress and complement order
===========================================

The clock generator now has 48 transistors. Each phase is ``NAND(en1b,
hold1b)`` as before, but the NMOS pair is stacked the other way round, ph1b
is still ``NOR(en1, ph1e)``, and the strobe's PMOS pair has its hold gate on the
vdd side with a 0.5 µm NMOS (Ms1e, Ms2e) that makes the inner node an
inverter on the hold node. No device of the clock generator sees more than
1.41 V at any corner. A complement that rises only after its phase has
fallen was built and tried, and taken out again because it moved the
comparator's skew over its limit (below).

Stress
------

Seen
~~~~

The stress deck on the 46-transistor clock generator (schematic) gave
1.736 V at tt, 1.558 V at slow_cold, 1.555 V at slow_hot and 1.896 V at
fast_hot, all across Ms2b from gate to drain. The limit is 1.45 V.

Cause
~~~~~

Both hold nodes are weakly held at the two moments when they are kicked.

- When ph2 rises, Mp2c (32 µm, gate hold2b) sat next to the output and was
  still on, so stack2 rose with ph2 and the channel of Mp2c lifted hold2b to
  1.73 V at tt and 1.90 V at fast_hot. Mh2p was turning off with ph2e and
  Mh2n is the slow 0.5/0.8 device that sets the strobe delay, so nothing
  held it.
- At the end of ph1, st2 falls through Ms1b, which was on and next to the
  output, and ph1e falls at the same time. Both dragged hold1b to -0.32 V
  while ph1 was still high, which put 1.56 V across Mp1b and Mp1c from gate
  to drain.

Fix
~~~

The hold gate of each stack is moved to the end that does not move:

- Mp1c (hold1b) is now at vss and Mp1d (en1b) next to ph1. When ph1 rises,
  Mp1d turns off and stack1 stays at vss, so the channel under hold1b does
  not move.
- Ms1b (hold1b) is now at vdd and Ms1a (en1b) next to st2. When st2 falls,
  Ms1a is off and the channel under hold1b stays at vdd.

Reordering the strobe stack alone left its inner node floating between the
end of one phase and the start of the next. Ms1b turned off after Ms1a as
hold1b rose, and its channel charge lifted stacks1 to 1.44 V at fast_hot
(scratch copy of the clockgen deck), so Ms1a carried 1.46 V from drain to
source in the stress deck. Ms1e (0.5 µm NMOS, gate hold1b) pulls stacks1 to
vss once hold1b has risen, so Ms1b and Ms1e form an inverter whose output
is passed to st2 by Ms1a. Ms1b was narrowed from 8 to 6 µm to keep the
strobe's rising edge as slow as before. The ph2 side is the same.

Complement order
----------------

The landed ph1b was ``NOR(en1, ph1e)``, so it rose about 0.11 ns before ph1
fell at tt. Every bootstrap takes its phase as en and the complement as
enb. In that window en was still high while enb was already high, so M3
grounded the bottom plate while M5 still tied the gate to the top plate and
M4 stayed on, and the bootstrap's input was shorted to ground through M4 and
M3 at every turn-off (see the note on the output common-mode drop). ph1b
also fell 40 to 53 ps after ph1 rose at tt.

The trial took ph1b from ``NOR(en1, ph1)`` (the gates of Mb1b and Mb1d moved
from ph1e to ph1). It rose about 0.2 ns after ph1 falls at tt. To make it fall before ph1
rises, Mb1c, which pulls ph1b down as soon as en1 rises, went from 6 to
8 µm, and Mp1a, which lifts ph1, from 64 to 40 µm. At mid-rail ph1b then
falls 14 ps ahead of ph1 at tt, 40 ps at slow_cold, 20 ps at slow_hot and
0 to 11 ps at fast_hot, and no edge is sharper than before. The two edges
still cross near half the supply (0.55 V at tt), so at turn-on the
bootstrap's M3 and M6 are both partly on for a moment. Separating them
fully would take a sharper fall of the complement into its 0.6 pF.

Moving the ph1b gates took 0.1 pF of gate off ph1e, so Me1p and Me1n went
from 24 and 10 µm to 18 and 9 µm to keep its edges. The hold node now rises
sooner, since it is no longer dragged below vss, which shortened the early
lead and the strobe delay. Mh1p went from 3 to 2 µm and Mh1n from 0.8 to
0.9 µm long to bring both back.

Attempts
--------

Figures of the clockgen deck (non-overlap, early lead, complement skew,
strobe delay, strobe margin, slowest edge) and the worst voltage across any
clock generator device, all on the schematic. The final rows, the rows with both stacks reordered and the stress
figures marked "stress" are ``signoff sim signoff/adc.toml clockgen`` and
``signoff sim signoff/adc.toml stress``. The landed stress figures are those
of the note on bootstrap stress. Every other timing figure comes from the
clockgen deck as signoff writes it, run with plain ngspice on a scratch copy
of the netlist, and the stress figures without a mark are the largest
terminal difference seen in that deck.

===================================  =========  =====  =====  =====  =====  =====  =====  ============================
Clock generator                      Corner     Gap    Lead   Skew   Delay  Marg.  Edge   Worst device
                                                (ns)   (ns)   (ps)   (ns)   (ns)   (ps)
===================================  =========  =====  =====  =====  =====  =====  =====  ============================
landed, 46 transistors               tt         0.414  0.296  112    1.086  0.222  467    1.736 V (Ms2b gd)
                                     slow_hot   0.648  0.461  165    1.778  0.343  728    1.555 V (Ms2b gd)
                                     fast_hot   0.30   0.22   92     0.92   0.16   396    1.896 V (Ms2b gd)
ph1b from ph1, both stacks           tt         0.414  0.271  206    1.010  0.202  453    1.376 V (Ms2a ds, stress)
reordered (46)                       slow_hot   0.646  0.425  332    1.627  0.315  676
                                     fast_hot   0.297  0.198  143    0.876  0.147  419    1.460 V (Ms2a ds, stress)
same, Mh1p 2 µm                      fast_hot   0.298  0.230  144    0.862  0.178  417    1.432 V (stacks2 to st1)
same, Mh1p 1.5 µm                    fast_hot   0.300  0.260  145    0.853  0.208  416    1.424 V (stacks2 to st1)
same, Mh1p 2 µm, Ms1e 0.5 µm (48)    fast_hot   0.299  0.233  145    0.922  0.181  401    1.356 V (hold2b to st1)
                                     slow_hot   0.652  0.507  337    1.697  0.397  664
same, Mh1n 0.9 µm long               slow_hot   0.652  0.507  337    1.830  0.397  693
same, Ms1b 6 µm, Me 20/9 µm,         tt         0.436  0.320  209    1.150  0.258  505
Mp1a 48 µm, Mb1c 8 µm                slow_hot   0.682  0.501  336    1.845  0.403  759
final: Me1p 18 µm, Mp1a 40 µm        tt         0.449  0.318  209    1.144  0.257  505    1.305 V (Mp2d ds)
                                     slow_cold  0.697  0.496  332    1.473  0.400  625    1.214 V (Mp2d ds)
                                     slow_hot   0.703  0.499  336    1.836  0.400  759    1.176 V (Ms1d ds)
                                     fast_hot   0.321  0.230  145    1.015  0.183  453    1.407 V (Ms1d ds)
===================================  =========  =====  =====  =====  =====  =====  =====  ============================

The landed fast_hot timing is from the note on clock generator timing. In the
stress deck the final design's worst device is set by st2 and st1 ringing
slightly above vdd at fast_hot (Ms1c, Ms1d and their ph2 copies, drain to
source).

The skew is now the lag of the complement's rise behind its phase, which is
larger than the old lead because it includes the complement's own 0.3 ns
edge into 0.6 pF. Speeding that edge up would cost Newton iterations in the
whole converter (see the note on the complement skew).

Effect on stage 1
-----------------

Settle and skew decks, schematic: ``settle.error_mv``,
``settle.cm_excursion_mv`` and ``skew.error_mv`` with its two ramp shifts. The landed and trial rows ran the deck as
signoff writes it for this branch, with plain ngspice and only the clock
generator's subcircuit replaced. The final rows are ``signoff sim
signoff/adc.toml settle`` and ``signoff sim signoff/adc.toml skew``.

=====================================  =========  ==============  ==============  =====================
Clock generator                        Corner     Settling        Common-mode     Skew (mV)
                                                  error (mV)      excursion (mV)  (rising, falling)
=====================================  =========  ==============  ==============  =====================
landed                                 tt         0.0433          538.6           0.396 (+0.38, -0.40)
landed, ph1b from ph1 only             tt         0.0391          520.0           3.238 (+3.24, -0.87)
final                                  tt         0.0124          520.4           3.145 (+3.14, -0.87)
landed                                 slow_hot   0.404           452.1
final                                  slow_hot   0.375           436.7           3.184 (+2.27, -3.18)
final, ph2 NOR PMOS 4 µm (gap 0.54)    tt                                         2.805 (+2.80, -1.92)
final, ph2 NOR PMOS 3 µm (gap 0.62)    tt                                         3.379 (+3.38, -0.89)
final, Mb1a and Mb1b 56 µm (lag 147)   tt                                         2.892 (+2.89, -1.08)
=====================================  =========  ==============  ==============  =====================

The common-mode excursion falls by only 18 mV at tt, because the input
short at turn-off is one of several causes of the drop at the end of the
amplify phase (see the note on the output common-mode drop).

The complement order moves the comparator's skew from 0.40 to about 3.2 mV
at tt, over the 3 mV limit, and the move comes from the gate change of Mb1b
and Mb1d alone (second row). The sampling bootstraps now stay on until ph1b
rises, about 0.5 ns after ph1e falls instead of about 0.2 ns. Half the
difference of the two ramps, the timing part, is 2.0 mV at tt and 2.7 mV at
slow_hot, which puts the comparator's instant about 80 to 110 ps away from
the MDAC's. Widening the non-overlap
did not bring it back, so the overlap of the sampling and flip bootstraps is
not the cause, and neither did a complement that lags by 147 ps instead of
about 200 ps (last three rows, diagnostic only, since the 56 µm pair makes
the complement's rise sharper than before). The lagging rows all keep a
timing part near 2 mV, so what matters appears to be whether the complement
rises before or after its phase falls, not by how much. The comparator's switch sizes were
balanced against the MDAC's with the landed clock generator (see the note on
comparator skew), and that balance has to be found again with this
complement timing.

Run time
--------

``make speed`` (whole converter at tt, schematic) with the 48-transistor
clock generator reads 1,037 transistors, 255.0 timepoints, 35.8 rejected
and 1,040 Newton iterations a clock cycle, 1.08 million
transistor-iterations against 1.03 million with the 46-transistor form and
the budget of 1.3 million (see the note on whole-converter run time).

Complement kept on the early phase
----------------------------------

The gates of Mb1b, Mb1d, Mb2b and Mb2d went back to ph1e and ph2e, and every
other change above was kept (Mb1c 8 µm, Mp1a 40 µm, Me1p 18 µm, the
reordered stacks, Ms1e and Ms2e). ``signoff sim signoff/adc.toml clockgen``,
``skew`` and ``stress`` (schematic, with the comparator of 29 transistors):

=========  =====  =====  =====  =====  =====  =====  ===========  ===============
Corner     Gap    Lead   Skew   Delay  Marg.  Edge   skew.error   Clock generator
           (ns)   (ns)   (ps)   (ns)   (ns)   (ps)   (mV)         worst device
=========  =====  =====  =====  =====  =====  =====  ===========  ===============
tt         0.440  0.321  134    1.170  0.267  505    0.623        1.305 V
slow_cold  0.684  0.502  204    1.512  0.416  625
slow_hot   0.690  0.504  201    1.875  0.415  759    1.797
fast_hot   0.314  0.231  100    1.034  0.190  453                 1.407 V
=========  =====  =====  =====  =====  =====  =====  ===========  ===============

The complement leads its phase again (by the skew column), so the short of
the bootstraps' inputs at turn-off stays. It is one cause of the output
common-mode drop and is listed with that row.
