Whole-converter run time
========================

The whole converter has to convert inside CI: a 256-sample sine at tt and a
staircase and a ramp at every corner, about 1,300 clock cycles in all. We
budget it in transistor-iterations a clock cycle (transistors times Newton
iterations a cycle, at most 1.3 million at tt), because CPU seconds move by a
factor of two with the machine and its load while the iteration count does
not.

How it is measured
------------------

``make speed`` runs the whole converter at tt twice side by side from the
supply ramp, with a 9.5 MHz full-scale sine and the logic through d_cosim,
once for six clock cycles and once for eleven. The difference of ngspice's own
statistics (``rusage all``) between the two runs is the cost of five cycles
after start-up. The transistor count comes from the netlists
(``measure/netlist.py``).

Where the time went
-------------------

The first cut used KLU. KLU fails a few timepoints a cycle in this circuit,
each after about 100 Newton iterations, so a cycle took four times the
iterations of the same deck under Sparse 1.3. Device evaluation of the PSP
models is about 90% of the time, at roughly 10 µs a transistor an iteration
on this machine, so after the solver the transistor count is what is left to
cut.

================================  =====  ==========  =========  ==========  ======  ==========
Design and solver                 Tran-  Timepoints  Rejected   Iterations  CPU s   Transistor
                                  sis-   a cycle     a cycle    a cycle     a       iterations
                                  tors                                      cycle   a cycle
================================  =====  ==========  =========  ==========  ======  ==========
first cut, KLU (as landed)        1,687  394.6       102.8      5,151       90.8    8.69 M
first cut, Sparse                 1,687  287.0       69.2       1,160       19.8    1.96 M
lean cells, stand-in comparator   1,055  293.0       69.0       1,159       12.2    1.22 M
same, 50-transistor clockgen      1,059  339.2       90.8       1,609       14.1    1.70 M
same, without strobe feedback     1,057  326.0       86.0       1,310       9.1     1.39 M
50-T clockgen, tmax 3 ns          1,059  318.8       90.2       1,558       10.2    1.65 M
comparator with 300 fF shift      1,035  286.2       64.0       1,124       7.7     1.16 M
80 fF shift                       1,035  287.2       64.4       1,132       14.2    1.17 M
same, 1 pS shunts                 1,035  287.2       64.4       1,132       10.3    1.17 M
same, gear, step 0.4 ns at most   1,035  352.8       66.2       1,274       13.1    1.32 M
same, trap                        1,035  188.4       33.4       864         7.6     0.89 M
same, trap, step 0.4 ns (built)   1,035  250.6       33.6       996         12.6    1.03 M
48-transistor clock generator     1,037  255.0       35.8       1,040       15.4    1.08 M
bootstrap 400 fF + 54 fF (alone)  1,035                                             1.11 M
capture-latch keepers, clock      1,057  255.0       36.6       995         14.8    1.05 M
generator, bootstraps (built)
================================  =====  ==========  =========  ==========  ======  ==========

Every row is ``make speed`` at tt with two to eight other simulations
running on the machine, so the CPU column moves by a third from row to row
while the iteration counts do not. The first two rows are the landed first
cut, the second with ``.option noklu`` in the whole-converter deck. The lean
rows have one sampling bootstrap a side and a comparator of about 30
transistors with no bootstrap or delay line of its own. While the comparator
was being designed, a stand-in of the same architecture (31 transistors)
took its place for these runs.

The clock generator was the one cell whose form moved the iteration count.
A 50-transistor version with a sharper complement and a regenerative strobe
edge cost 450 iterations a cycle more than the 46-transistor one, of which
300 came from the strobe's feedback loop, so the 46-transistor form was
kept (see the clock generator notes). A largest step (``tmax``) of 3 ns
saved only 3%, because the timepoints crowd at the clock edges, and was not
taken. (An earlier version of this note called the 1 ns in the decks' tran
line their largest step; it is only the print step, and those decks set
none.)

The last four rows change only the numerics, and are written out in the
note on timestep stops: the 1 pS shunts cost nothing; trapezoidal
integration takes a third fewer timepoints than gear; and a largest step of
0.4 ns, which the strobed latches need (with gear, longer steps held a latch
balanced for a whole phase), costs trap 15% more iterations. The first of
the four rows and the last are ``make speed`` itself; the other two are the
same two decks run by hand with the one change each, their rusage
differenced the same way, with eight to fourteen other simulations on the
machine (the same decks by hand with trap and the 0.4 ns step gave the last
row's counts exactly, at 8.9 CPU s a cycle).

As built, the whole converter holds 1,035 transistors and takes 996 Newton
iterations a clock cycle at tt with trap and the 0.4 ns step, 1.03 million
transistor-iterations against the budget of 1.3 million.
