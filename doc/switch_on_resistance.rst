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
bootstrap           NMOS 4u/0.13u, gate lifted to about         vcm +/- 0.2 V
                    vin + 0.84 vdd by a 400 fF cap_cmim
                    (C2's sampling switch and the flip
                    switches)
C1 sampling         switch_n (NMOS 3u/0.13u) on the boosted     vcm +/- 0.2 V
                    gate of C2's sampling bootstrap
switch_n            NMOS 3u/0.13u, gate on en                   vrefn (0.34 V),
                                                                vcmi (0.30 V)
switch_p            PMOS 6u/0.13u, gate on enb                  vrefp (0.74 V)
comparator input    NMOS 6.5u/0.13u on the boosted gate of the  vcm +/- 0.2 V
                    stage's sampling bootstrap
comparator short    NMOS 2u/0.13u on the boosted gate of the    about vcm
                    stage's flip switch
comparator vcmi     NMOS 6.5u/0.13u, gate on the early phase    vcmi (0.30 V)
==================  ==========================================  =====================

Results
-------

On-resistance in ohms at slow_cold. The bootstrap and the DAC switches are
held on with 10 mV across them and read by their current.

=====  =========  ========  ========
Level  bootstrap  switch_n  switch_p
=====  =========  ========  ========
0.34   334        1115      off
0.54   370        30000     48900
0.74   410        off       1543
=====  =========  ========  ========

"off" marks a level at which the device has no channel (above 10 Mohm). The
DAC switches are only used at their own reference, where switch_n gives
1.1 kohm and switch_p 1.5 kohm, which is a 0.1 ns time constant with
C1 = 88 fF. The mid-rail entries show why neither may pass a signal on its
own gate drive.

The C1 sampling switch and the comparator's input and short switches are not
run separately. They sit on the boosted gate of a bootstrap, which lifts
their gate to vdd plus the signal just as it does for the bootstrap's own
switch, so their on-resistance follows the bootstrap column scaled by width
(about 500 ohm for the 3u C1 switch and 230 ohm for the comparator's 6.5u
input switch at 0.54 V). The comparator's vcmi switches pass 0.30 V with
0.78 V of gate drive. The CMFB switches that touch vcm are part of the cmfb
cell, which is checked with its own design. They must be bootstrapped or
sized against the switch_n entry at 0.54 V above, which shows that a plain
NMOS there is subthreshold at slow_cold.

How it was run
--------------

From the project root::

    make netlists && ngspice -b benches/ron.sp

The deck sets the slow_cold models, temperature and supply itself and is not
part of sign-off. It prints one line per level with the three resistances in
the order of the table.
