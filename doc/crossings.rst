Crossings of the specification's ranges
=======================================

The specification's corners pair slow transistors with low supply and fast
transistors with high supply and hot. The crossings below pair them the
other way, and swap the passives against the transistors. Each block's
shortest bench ran once at each crossing with ``make crossings``
(``signoff run benches/crossings.toml``, schematic, eight mismatch samples
for the offset), on commit d137468. Its limits are the specification's. The
configuration is not part of CI.

=============  =======  ======  =====  =================================
Crossing       Process  Supply  Temp.  Resistors, capacitors, bipolars
=============  =======  ======  =====  =================================
ss_cold_high   ss       1.32 V  -20 C  wcs
ff_hot_low     ff       1.08 V  85 C   bcs
ss_bcs         ss       1.08 V  85 C   bcs
ff_wcs         ff       1.32 V  85 C   wcs
=============  =======  ======  =====  =================================

Results
-------

=======================================  ============  ==========  ========  ========  ========
Figure (limit)                           ss_cold_high  ff_hot_low  ss_bcs    ff_wcs    Status
=======================================  ============  ==========  ========  ========  ========
settle.error_mv (at most 1.4)            0.0346        0.0617      0.1636    0.0428    met
settle.cm_excursion_mv (at most 30)      607.4         466.5       440.9     609.7     missed
offset sigma, 8 samples, mV (at most 4)  8.52          6.33        5.96      8.71      missed
skew.error_mv (at most 3)                0.454         1.185       1.093     1.163     met
stability.dm_pm_deg (at least 60)        80.47         79.61       82.30     78.52     met
stability.cm_pm_deg (at least 45)        78.97         81.63       77.33     81.25     met
stability.boost_pm_deg (at least 45)     49.32         56.87       57.98     52.37     met
stress.worst_v (at most 1.45)            1.4955        1.1991      1.2551    1.4705    missed
convert.code_error_lsb (at most 1.5)     0.463         0.966       0.801     0.750     met
convert.startup_cm_mv (at most 30)       15.09         11.25       13.86     11.97     met
convert.power_mw                         2.150         1.828       1.701     2.417
convert.pieces_rerun                     0             0           0         0
=======================================  ============  ==========  ========  ========  ========

The convert bench ran its staircase piece alone (``benches/convert.py
staircase``), which gives function_corners, startup and power. The
stability bench had run once before on the same OTA and CMFB with the same
figures.

The comparator's capture latch then changed (set devices from 1 to 0.5 µm,
see the capture latch note), and the stress and skew benches ran again at
the four crossings on commit a30ba98 (``signoff sim benches/crossings.toml
stress`` and ``skew``):

==============================  ============  ==========  ========  ========
Figure                          ss_cold_high  ff_hot_low  ss_bcs    ff_wcs
==============================  ============  ==========  ========  ========
stress.worst_v (V)              1.4652        1.1953      1.2555    1.4447
stress.clockgen_v (V)           1.4594        1.1559      1.1762    1.4073
skew.error_mv                   0.129         1.835       1.740     1.325
==============================  ============  ==========  ========  ========

What misses
-----------

The offset misses at every crossing, as it does at the specification's
corners, and the common-mode excursion too; both are listed in
signoff/pending with their causes.

Stress misses only at ss_cold_high, where slow transistors see the highest
supply. The worst devices there are the CMFB's PMOS switch S4p (1.465 V,
gate to drain, as its output falls below ground at an amplify phase's end
early in the run), the clock generator's Mp2d and Mp1d (1.459 and 1.457 V,
drain to source) and the comparator's triode loads M9 and M10 (1.452 V,
gate to drain). All are within 15 mV of the limit. The case is listed in
signoff/pending under crossings and is not yet mended.
