Clock generator timing
======================

The clock generator makes the two non-overlapping phases, their early copies
and complements, and one comparator strobe for each phase, from the master
clock buffered by a kit inverter. It has 50 transistors against 96 in the
first cut, which had a five-stage delay line and a two-stage buffer behind
every output.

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
  lead.
- ph1b is an inverter on a light copy of the ph1 NAND. The copy switches
  ahead of the heavily loaded ph1 by about one gate delay, so ph1b crosses
  mid-rail close to ph1 on both edges.
- st2 is ``NOR(en1b, hold1b)``. It rises once ``hold1b`` has fallen, which
  sets the strobe delay, and falls with ph1e, so it is high only inside ph1.
  A small NMOS driven by st2 pulls ``hold1b`` down once the strobe starts to
  rise, to sharpen its edge.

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
tt                0.51         0.34  1.20          0.31           40         290
slow_cold         0.80         0.53  1.72          0.49           59         397
slow_hot          0.80         0.54  1.98          0.49           59         463
fast_hot          0.36         0.25  0.94          0.22           32         226
ff, 85 C, 1.08 V  0.50         0.35  1.27          0.31           43         309
================  ===========  ====  ============  =============  =========  ============

The strobe delay runs from the rise of the amplifying phase to the rise of
its strobe, and the strobe margin from the fall of the strobe to the fall of
that phase. The skew is the larger of the two mid-rail differences between a
phase and its complement. Slow at cold and 1.08 V is the slow_cold corner
itself. The 10 to 90 % edges of the phases, early phases and complements
stay under 0.31 ns at every corner. The slowest edge is the rising strobe,
treated in the note on the strobe edge. The block draws 0.20 mW at tt.

One tt run of the deck takes 9.3 s of CPU (21,998 iterations for 170 ns).
