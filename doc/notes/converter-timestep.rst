Whole converter: timestep stops and a latch held by the integrator
====================================================================

In the first CI run of the convert bench, the staircase piece at slow_cold
stopped after 57 clock cycles with "Timestep too small" (time 2.855 us,
timestep 1.25e-21 s, cause unrecorded), so function_corners and startup had
no slow_cold figure.

First attempt: shunts
---------------------

The whole-converter decks gained ``rshunt=1e12`` (1 pS from every node to
ground, about 1 pA at the supply, far below the junction leakage), because
in the amplify phase the preamp side of each comparator's level shift is
held by nothing but the capacitor and the off switch to vcmi. The same
slow_cold staircase then ran to its end, and ``gmin=1e-10`` had changed
nothing. In the next CI run (commit 708203c), though, the staircase at
slow_cold ran and the second ramp piece at slow_cold stopped instead, at
83.6 ns, while the supply was still ramping.

Where it stops
--------------

The stopped ramp piece was run again alone from the CI run's own deck, with
every node saved (local runs, schematic, slow_cold). It stops at the same
instant every time, 26 s of CPU into the run, so the stop is repeatable and
not a matter of machine load. In the last accepted timepoints the nodes
that move are the strobed latches of stages 9, 7 and 1: a strobe at 81 ns,
with the supply still ramping, finds every comparator input near zero, and
the latch outputs of stage 9 sit at 0.40 V each before parting. No node is
out of its range. ngspice names neither a trouble node nor a trouble device
("cause unrecorded"), and the last timepoint took 1,327 iterations.

Second attempt: trapezoidal integration
---------------------------------------

With ``method=trap`` the same ramp piece ran through, and the convert bench
at slow_cold gave function_corners 0.456 LSB, startup 12.65 mV and power
1.55 mW. The sine bench at tt with trap, though, lost three of nine pieces
(at 0.20, 1.05 and 1.15 us). Sine piece 7 stopped at 203.9 ns, just as the
even stages' latches were strobed, with latch inputs 0.3 V apart, far from
metastable; with gear it runs through, as did all nine sine pieces at tt in
CI.

================================  ======================  ===================
Deck, one change                  Gear                    Trap
================================  ======================  ===================
slow_cold ramp piece (CI deck)    stops at 83.6 ns        runs to its end
  same, no d_cosim                no stop in 600 s
  same, largest step 0.2 ns       no stop in 600 s
  same, largest step 0.4 ns       runs to its end
  same, no 1 pS shunts            no stop in 600 s
  same, itl4 = 100                stops at 83.6 ns
tt sine piece 7                   runs to 400 ns          stops at 203.9 ns
  same, bridge thresholds apart                           stops at 203.9 ns
  same, no 1 pS shunts                                    runs to 400 ns
  same, no d_cosim                                        runs to 400 ns
  same, largest step 0.4 ns                               runs to 400 ns
================================  ======================  ===================

("No stop in 600 s": the run was cut after 600 s of CPU, far beyond the
26 s at which the unchanged deck stops. "Runs to 400 ns": the run was set to
end there, two strobes beyond the stop.)

A latch that gear held balanced
-------------------------------

A third attempt kept gear and, when a piece stopped, ran it again with trap.
At slow_cold the first ramp piece then ran through with gear, but its ramp
read a DNL of 10.1 LSB with 51 missing codes, against 0.43 LSB and none for
the same piece with trap. One sample was wrong: its raw word was 234 where
its neighbours read 469 and 552. The piece was run again with the nodes of
stage 1's comparator saved, and the sample came out the same. At an input
of -1.70 mV, the strobe brought both latch outputs up to 0.48 V and there
they stayed, balanced, for the whole 22 ns until the strobe fell. Neither
DAC reference reached C1, so stage 1's residue was -1.5 mV, half-way
between the residues of its neighbours (+310 and -315 mV), and the
decision bits after it described that residue.

A latch cannot stay balanced for 22 ns: this one regenerates with a time
constant of about 0.15 ns (its outputs went from 15 mV to 307 mV apart in
0.44 ns on the sample before), so 22 ns would amplify any difference by
e^150. The hold is the integrator's. In the balanced state nothing moves,
so the truncation error is small and gear's step grew to 3 ns; and the
second-order gear formula with a constant step h, applied to a growing
mode e^(t/tau), decays once the step passes 4 tau (its characteristic equation
(3/2 - h/tau) z^2 - 2z + 1/2 = 0 has both roots inside the unit circle for
h/tau > 4), about 0.6 ns here. The trapezoidal rule keeps every growing
mode growing at any step. Any gear run may therefore hold a latch whose
input at the strobe is small enough for the growth to stay hidden until the
step has grown. The decks before this change set no largest step, and
steps of 3 ns were seen (the 1 ns in their tran line is the print step).

Fix
---

The whole-converter decks integrate with trap and hold the largest step to
0.4 ns. With that step the slow_cold ramp piece and sine piece 7 both ran
through with trap, and so did gear on the two slow_cold ramp pieces, whose
ramp then read the same raw words as with trap: the sample that gear had
held now read 469 (local runs).

Trap with the 0.4 ns step still stopped once, in the sine bench at tt (piece
5 at 904 ns, in a local run and again, at the same instant, in the CI run of
commit 3dcfef2). That CI run's rule reran the piece with gear at a largest
step of 0.2 ns, which ran it through: 1,227 CPU s after the 559 s of the
stopped run, on a machine that by then ran little else, so the piece
ended 7.5 minutes after piece 4 (the one other piece whose end was read)
and the CI run took 46 minutes.
The same piece with trap at a largest step of 0.3 ns ran through in 559
CPU s (local run, with the CI run beside it).

A piece that stops on a timestep too small therefore runs again, from the
start and in the same folder, with trap at 0.3 ns, and if it stops again,
with gear at 0.2 ns, short enough that gear lets a latch of time constant
above 0.05 ns regenerate. Each stopped run's log is kept as run-stop1.log
or run-stop2.log, and each bench prints ``pieces_rerun``, the count of
pieces that ran again. A piece that stops with all three fails its bench.
The rule is in ``benches/converter.py``, and its tests (a stand-in ngspice
that stops for chosen integrations) are in ``tests/test_converter.py``.
In the CI run of commit 370b1b3 sine piece 5 stopped with trap at 0.4 ns,
as before, and ran through with trap at 0.3 ns (1,035 CPU s, with other
benches on the machine), ending 3.5 minutes after the other pieces; the sine's SNDR came out at 47.977 dB, the same as
with the gear rerun of the run before. No other of the 25 whole-converter
runs stopped.

Local runs of ``signoff sim`` after the change (schematic):

=========================  =====================================  ==========================
Bench, corner              Before (gear, no step bound)           After (trap, 0.4 ns)
=========================  =====================================  ==========================
convert, slow_cold         stopped (CI run of 708203c)            function_corners 0.456 LSB,
                                                                  startup 12.56 mV, power
                                                                  1.551 mW, characterised
                                                                  DNL 0.43 LSB, 0 missing
sine, tt                   SNDR 48.23 dB, SFDR 61.4 dB            SNDR 48.00 dB, SFDR 62.9 dB,
                           (same CI run)                          one piece rerun with gear
                                                                  (at 0.4 ns then)
=========================  =====================================  ==========================

The sine's stage gains moved by 0.0001 to 0.0008 between the two
characterisation runs and its fit residuals by up to 0.05 mV; its largest
code error against a fitted sine is 0.89 LSB after the change and 0.80
before, with no outlier.

Trap with the 0.4 ns step costs 996 Newton iterations a cycle at tt against
1,132 for gear with no bound (converter run-time note). The figures the
benches gave at every corner after the change are in the README, from the
CI run named there.

The stop of sine piece 5
------------------------

Sine piece 5 at tt stopped with trap at 0.4 ns at 904.242 ns in every run
of the eight-piece sine, and ran again with trap at 0.3 ns. Its CI deck was
run again alone, cut at 950 ns (schematic, tt, local runs of commit
7ef6480, 300 to 345 CPU s each), with every node saved from 895 ns.

At the stop the even stages' strobe st2 rises, the final comparator's
capture latch has just flipped, and stage 2's capture output d2 is falling
through the logic's bridge threshold of vdd/2 (0.578 V at the last accepted
point). Before that d2 and five more capture outputs sat at 1.31 to 1.32 V
with the supply at 1.2 V: the capture latch pulls its high side up only
while a DAC drive is active, so between decisions that node is held by
charge alone, and the reset edge of the drive couples it above the rail.
ngspice names no node, and the last timepoint took 1,313 iterations.

=================================================  ===========================
Deck, one change, cut at 910 ns                    Result
=================================================  ===========================
unchanged                                          stops at 904.242 ns
no bridges and no d_cosim                          runs to 910 ns
bridges kept, d_cosim removed                      stops at 904.242 ns
capture latch with two weak PMOS keepers           runs to 910 ns
=================================================  ===========================

So the stop needs the bridges, not the logic behind them, and it goes away
when the bridged node is driven from both rails. A single change can move
a stop of this kind by chance, so the trial alone proves little; the
keepers are kept because the capture latch is meant to hold its decision
for a whole period, which a node above the supply held by charge does not
do at any temperature. The comparator's capture latch is now static (two
weak PMOS keepers cross-coupled above its NMOS keepers).

The CI run of commit 81a5962, with the static capture latch, still had two
pieces stop with trap at 0.4 ns, both cause unrecorded: the convert
staircase at fast_hot (at 2.404 µs, through with trap at 0.3 ns) and the
convert ramp piece 1 at tt (at 80.9 ns, still in the supply ramp, then at
1.604 µs with trap at 0.3 ns, through with gear at 0.2 ns). The four sine
pieces at tt and every other piece ran through. So the static latch
removed the stop of the sine piece that it was tried on, but not the kind
of stop, and pieces_rerun is not yet 0. The cause of these stops is still
open.
