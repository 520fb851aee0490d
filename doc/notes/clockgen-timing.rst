Clock generator timing
======================

The clock generator makes the two non-overlapping phases, their early copies
and complements, and one comparator strobe for each phase, from the master
clock buffered by a kit inverter. It has 46 transistors against 96 in the
first cut, which had a five-stage delay line and a two-stage buffer behind
every output. It now has 48, after the changes in the note on clock
generator stress and complement order.

Operation
---------

Each phase starts at a NOR gate that waits for its clock level and for the
other phase to fall (``en1 = NOR(clkb, ph2)``, ``en2 = NOR(clk, ph1)``). Its
weak PMOS pair sets most of the 0.5 ns non-overlap. One inverter makes
``en1b``, which drives every gate of the phase, so ph1, ph1e and the strobe
all start from the same edge.

- ph1e is an inverter on ``en1b``. Its falling edge is the sampling instant.
- The hold node ``hold1b`` is an inverter on ph1e with a strong PMOS and a
  weak, long NMOS. It rises one gate after ph1e falls and falls slowly after
  ph1e rises.
- ph1 is ``NAND(en1b, hold1b)`` driving the 1.2 pF line directly. It rises
  with ph1e and falls only once ``hold1b`` has risen, which gives the early
  lead. The hold gate of its NMOS pair sits at vss, so the rise of ph1
  does not kick ``hold1b``.
- ph1b is ``NOR(en1, ph1e)``. It falls as soon as en1 rises and rises with
  the fall of ph1e, about 0.13 ns ahead of the fall of ph1 at tt. A
  complement that rises only after ph1 has fallen moved the comparator's
  skew over its limit, so it was not kept (see the note on clock generator
  stress and complement order).
- st2 is ``NOR(en1b, hold1b)``, with the hold gate at vdd and a small NMOS
  that makes the inner node an inverter on ``hold1b``. It rises once
  ``hold1b`` has fallen, which sets the strobe delay, and falls with
  ``en1b``, so it is high only inside ph1.

ph2, ph2e, ph2b and st1 are made the same way from ``en2``. st1 strobes the
stages that sample in ph1 and lies inside ph2, and st2 the reverse.

Ports
-----

=======  ===  ==============================================================
Port     Dir  Function
=======  ===  ==============================================================
clk      in   master clock from a kit inverter (ph1 follows its high half)
ph1      out  odd stages sample, even stages amplify
ph1b     out  complement of ph1
ph1e     out  early ph1, falls before ph1
ph2      out  even stages sample, odd stages amplify
ph2b     out  complement of ph2
ph2e     out  early ph2, falls before ph2
st1      out  strobe of the stages that sample in ph1, inside ph2
st2      out  strobe of the stages that sample in ph2, inside ph1
vdd      io   supply
vss      io   ground
=======  ===  ==============================================================

Timing
------

The figures come from the transistor schematic with the clockgen deck, a
20 MHz master clock with 200 ps edges through ``sg13g2_inv_4``, and these
loads as capacitors: 1.2 pF on ph1 and ph2, 0.6 pF on the complements,
0.4 pF on the early phases and 0.15 pF on the strobes. They are the gate
loads of stage 1 at four times the shared size, stage 2 at twice and seven
shared stages, plus 100 fF of wire. Times are taken at mid-rail in the third
period, and both phases give the same figures to within 1 ps.

================  ===========  ====  ============  =============  =========  ============
Corner            Non-overlap  Lead  Strobe delay  Strobe margin  Skew (ps)  Slowest edge
                  (ns)         (ns)  (ns)          (ns)                      (ps)
================  ===========  ====  ============  =============  =========  ============
tt                0.45         0.32  1.14          0.26           209        505
slow_cold         0.70         0.50  1.47          0.40           332        625
slow_hot          0.70         0.50  1.84          0.40           336        759
fast_hot          0.32         0.23  1.02          0.18           145        453
================  ===========  ====  ============  =============  =========  ============

These are ``signoff sim signoff/adc.toml clockgen --corner NAME`` at each
corner (the bench runs inside ``signoff run`` too).

The strobe delay runs from the rise of the amplifying phase to the rise of
its strobe, and the strobe margin from the fall of the strobe to the fall of
that phase. The skew is the larger of the two mid-rail differences between a
phase and its complement, now the lag of the complement's rise. The slowest edge is the rising strobe, treated in
the note on the strobe edge. The phases themselves switch in under 0.3 ns.

The 46-transistor form read 0.41, 0.30, 1.09, 0.22, 112 and 467 at tt
and 0.65, 0.46, 1.78, 0.34, 165 and 728 at slow_hot in the same columns.

A form with 50 transistors had a complement taken from a light copy of the
ph1 NAND (40 to 59 ps of skew) and a feedback NMOS on each strobe (0.29 to
0.46 ns edges). In the whole converter it cost 1,609 Newton iterations a
clock cycle against 1,159 for this one, and 1,310 without the feedback
(``make speed``, tt), which put the converter over its simulation budget,
so the simpler form is kept (see the run-time note).
