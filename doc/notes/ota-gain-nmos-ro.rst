Folded-cascode gain limited by NMOS output resistance
=====================================================

A plain folded cascode sized for the swing reached only 44 to 49 dB, against
55 dB at vcm +/- 0.2 V.

Cause
-----

``sg13_lv_nmos`` has an Early voltage of only 1 to 2 V at 0.2 V drain-source,
almost independent of length (1 to 4 um) and density. The fold node therefore
sits at about 40 kOhm and an unboosted NMOS cascode multiplies it by only 20
to 30. PMOS devices reach 4 to 13 V and were not the limit.

Fix
---

Each NMOS cascode is gain-boosted by a small p-input amplifier (5 uA) that
holds its fold node at the reference vbnc (0.13 to 0.18 V), made by a
self-cascode in the bias cell. The PMOS side was widened so that both PMOS
devices stay saturated at vcm + 0.2 V at slow_hot. The lowest gain at
vcm +/- 0.2 V is now 55.3 dB (slow_hot).
