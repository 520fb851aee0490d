Logic over its cell budget
==========================

Once the estimator kept the lowest level of each half bin, ``make synth``
counted 16,204 cells against the 15,000 of the budget (1,481 flops).

Cause
-----

The sample update was written once for each side of the gap and the division
operands once for each of the six divisions, and Yosys built every copy,
including two multipliers for the edge spans. The flow's synthesis also maps
adders to Kogge-Stone trees, so the correction alone takes about 3,100 cells.

Fix
---

One update path serves the side that the sample's decision selects, and one
multiplexer feeds the divider's operands. The stage input in the correction
sets a bit instead of adding it, since y_(k+1) stays below the stage weight.
The register between the correction and the estimator was removed as well,
which saves 19 flops. ``make synth`` then gave 14,231 cells and 1,462 flops.
Later each counter got its own incrementer, where one 64-bit adder had added
a shifted one to all eight, and the learnt ratios left the ring (see the
note on the learnt ratio), which gave 14,093 cells and 939 flops. ABC's
result moves by several hundred cells with small changes of the source, so
cells are the limit to watch.
