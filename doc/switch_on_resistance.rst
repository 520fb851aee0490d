Switch on-resistance at slow_cold
=================================

Near mid-rail a plain transmission gate has no overdrive at slow_cold (ss,
1.08 V, -20 C), so every switch that passes a signal near vcm is either
bootstrapped or only ever sees a voltage where one device type is strongly on.
The table below is the first-cut check of every switch in the leaf cells at
vcm = 0.54 V and vcm +/- 0.2 V.

Switches
--------

==================  ==========================================  =====================
Switch              Construction                                Voltages in use
==================  ==========================================  =====================
bootstrap           NMOS 4u/0.13u, gate lifted to vin + vdd     vcm +/- 0.2 V
                    by a 100 fF cap_cmim
switch_n            NMOS 3u/0.13u, gate on en                   vrefn (0.34 V),
                                                                vcmi (0.30 V)
switch_p            PMOS 6u/0.13u, gate on enb                  vrefp (0.74 V)
comparator input    NMOS 1u/0.13u, own bootstrap (25 fF)        vcm +/- 0.2 V
comparator vcm      NMOS 1u/0.13u a side, one bootstrap         vcm
                    (38 fF) for both sides
comparator vcmi     NMOS 0.5u/0.13u, gate on reset              vcmi (0.30 V)
==================  ==========================================  =====================

Results
-------

On-resistance in ohms at slow_cold. The bootstrap and the DAC switches are
held on with 10 mV across them and read by their current. The comparator's
switches only charge capacitors, so they are read from a 10 mV step at their
source: the area between the far node and its final value, divided by the
charge drawn from the source, is the resistance of a single RC.

=====  =========  ========  ========  ================  ==============
Level  bootstrap  switch_n  switch_p  comparator input  comparator vcm
=====  =========  ========  ========  ================  ==============
0.34   325        1115      off       1610              1708
0.54   373        30000     48900     1956              2020
0.74   434        off       1543      2368              2402
=====  =========  ========  ========  ================  ==============

"off" marks a level at which the device has no channel (above 10 Mohm). The
DAC switches are only used at their own reference, where switch_n gives
1.1 kohm and switch_p 1.5 kohm, which is a 0.1 ns time constant with
C1 = 88 fF. The mid-rail entries show why neither may pass a signal. The
comparator input switch and its 21 fF load settle with a time constant near
50 ps, and the vcm switches reset the 80 fF level-shift capacitors with a time
constant near 0.2 ns, well inside the 24 ns phase.

The comparator's vcmi switches pass 0.30 V with 0.78 V of gate drive and were
not run separately. The CMFB switches that touch vcm are part of the cmfb
cell, which is checked with its own design. They must be bootstrapped or
sized against the switch_n entry at 0.54 V above, which shows that a plain
NMOS there is subthreshold at slow_cold.

How it was run
--------------

From the project root::

    make netlists && ngspice -b benches/ron.sp

The deck sets the slow_cold models, temperature and supply itself and is not
part of sign-off. It prints one line per level with the five resistances in the
order of the table.
