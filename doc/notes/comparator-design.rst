Comparator
==========

Every stage decides on its own input with one comparator of 29 transistors.
The input is held on a pair of level-shift capacitors at the same edge as
the MDAC's top plates, a p-input preamplifier amplifies the held difference
in the amplify phase, and a latch strobed inside that phase decides. The
latch drives the DAC switches itself, and a small capture latch keeps the
decision for the logic until the next one.

Operation
---------

While the stage samples, the preamp side of each level-shift capacitor
(C1, C2, 80 fF) sits at vcmi through an NMOS switch on the early
phase, of the same kind and drive as the MDAC's top-plate switch. Its input
side follows the stage input through an NMOS switch driven by the boosted
gate of the stage's own sampling bootstrap. The falling early phase opens
both preamp-side switches on the same edge as the top plates, so the charge
on the capacitors is frozen at the MDAC's sampling instant. The input-side
switches open with the sampling phase 0.3 ns later, which changes nothing
that is held.

In the amplify phase one NMOS switch, driven by the boosted gate of the flip
bootstrap, shorts the two input sides. The preamp gates then move apart by
about 45% of the held input (gatep falls for vinp > vinn), whatever common level
the short settles to, so the sign is kept however far it has settled. The
preamplifier (30 uA, triode loads) gives a gain near 4.5 at tt with outputs
near 0.2 V.

The strobe rises 1.09 ns after the amplify phase at tt (0.92 to 1.78 ns over
the corners) and fires a latch with PMOS inputs whose outputs gnn and gnp
are held low while the strobe is low. Its outputs are the NMOS DAC drives,
and two inverters with a strong PMOS make the PMOS drives gpp and gpn, so a
PMOS drive only falls once its latch output is past about 0.65 V. The
latch outputs rise together for a few hundred ps before they part, to about
0.5 V at 1.08 V, which stays below both that level and mid-rail. A falling
PMOS drive also pulls its side of the capture latch high (q for gpp), and a
weak NMOS keeper holds the other side low.

For vinp > vinn at the sampling instant, gnn and q rise and gpp falls, so
C1 of the p side goes to vrefp and C1 of the n side to vrefn.

With 2 mV at the input the latch outputs are half a supply apart a median
of 0.83 ns after the strobe at tt, 1.23 ns at slow_cold, 1.54 ns at slow_hot
and 0.72 ns at fast_hot, and 2.20 ns in the slowest sample (offset deck,
30 mismatch samples a corner, schematic, strobe 1.2 ns after the amplify
phase). The budget's 1 ns at slow_hot is therefore missed, which costs the
MDAC up to 1.2 ns of its settling window.

Opposite drives stayed well apart in every offset run. The deck takes a
drive's activity as its distance from its inactive rail, and the overlap of
a pair as the smaller of its two activities. That overlap never passed
0.24 V (fast_hot) against mid-rail, 0.54 V or more.

Ports
-----

======  ===  ====================================================================
Port    Dir  Function
======  ===  ====================================================================
inp     in   stage input, p side
inn     in   stage input, n side
vcmi    in   preamp-side hold level, 0.30 V
gsp     in   boosted gate of the p-side sampling bootstrap
gsn     in   boosted gate of the n-side sampling bootstrap
gshort  in   boosted gate of a flip bootstrap, high in the amplify phase
phe     in   early sampling phase of the stage
strobe  in   latch strobe, high only inside the amplify phase
q       out  decision for the logic, 1 for vinp > vinn, held until the next one
qb      out  complement of q
gpp     out  PMOS switch of the p-side C1 to vrefp, active low
gnp     out  NMOS switch of the p-side C1 to vrefn, active high
gpn     out  PMOS switch of the n-side C1 to vrefp, active low
gnn     out  NMOS switch of the n-side C1 to vrefn, active high
vbp     in   bias of the preamp tail (the OTA's tail line)
vdd     io   supply
vss     io   ground
======  ===  ====================================================================

Transistors
-----------

=======================================  =====
Group                                    Count
=======================================  =====
preamp-side switches                     2
input-side switches and short            3
preamplifier                             5
strobe inverter                          2
latch with its resets                    9
PMOS drive inverters                     4
capture latch                            4
=======================================  =====

The latch needs the strobe inverted for its tail switch and its resets,
which costs two transistors. The capture latch makes them up. Its high side
is held only by charge for up to a period, but the off current of the 1 um
PMOS that set it is larger than that of the 0.3 um keeper below it, so the
node leaks up, not down.

Loads and cost
--------------

Each input sees C1 in series with the preamp gate (about 70 fF) plus the
switch junctions, against 25 fF for the first cut. Stage 1's drives each see
a ``switch_n`` or ``switch_p`` at ``m=4``, about 20 fF on gnn and gnp and
40 fF on gpp and gpn. The preamplifier draws 30 uA, so the ten comparators
take 0.36 mW at tt against 0.3 mW in the power budget.
