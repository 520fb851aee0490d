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
================================  =====  ==========  =========  ==========  ======  ==========

Both rows are ``make speed`` at tt on the landed first cut (the second with
``.option noklu`` in the whole-converter deck), with two to four other
simulations running on the machine.
