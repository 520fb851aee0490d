Instance multiplier overrides device multipliers
================================================

The shared MDAC leaves are placed with ``m=2`` in stage 2 and ``m=4`` in
stage 1. In the first stability run every placement came out with a unity-gain
frequency near 5 MHz and outputs stuck near 1 V.

Cause
-----

In this ngspice, an ``m`` on a subcircuit instance replaces the ``m`` of the kit
devices inside it instead of multiplying it. The kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` declare ``m`` as a subcircuit parameter, so a tail written as
four devices with ``m=4`` became a single device once its cell was instantiated
with ``m=1``. A ``cap_cmim`` with ``m=11`` inside a subcircuit gave one unit
(8 fF) even without an instance multiplier.

Fix
---

The leaves never use ``m`` on a device. Multiple MOS units are fingers
(``ng``, with ``w`` the total width), and capacitor units are separate
instances, written in xschem as an instance array (``name=C1P[10:0]``).
A run with the netlisted cells confirmed that the stage 1 OTA tail carries
157 uA against 39.2 uA in stage 3 (stability deck, tt).
