Phase margin of the gain-boost loops
====================================

The gain-boost loops of the OTA cascodes reach 44 degrees at tt (stage 9
while sampling) and 47 degrees at stages 1, 3 and 9 while amplifying, against
45 degrees (stability deck, schematic). The other corners give 45 to 49
degrees.

Cause
-----

Each boost amplifier is a PMOS pair on a mirror load that drives the gate of
its NMOS cascode. Its loop crosses unity gain at 65 to 105 MHz, above the
main loop (46 to 66 MHz) and close enough to the poles inside the OTA to
lose most of its margin. Gain boosting wants the boost loop to cross above
the closed-loop bandwidth of the main loop and below its second pole, and
here the second limit is the tight one.

The row reads each loop from current injected at the cascode gate and at the
fold node, because the two nodes cannot be cut inside the OTA. A scratch
copy with the gate cut and probed by double injection read 48.8 to
49.6 degrees at tt where current injection on the same copy read 47.2 to
56.2.

Fix
---

Halving the tail of each boost amplifier (``Map`` and ``Man`` at 1 um wide
instead of 2 um) lowers its crossing to 32 to 62 MHz. In a scratch copy of
the OTA the worst margin then became 52.7 degrees at tt, 51.6 at slow_cold,
55.0 at slow_hot and 53.8 at fast_hot (55.4 to 56.2 at tt with the gate
cut), while the differential margin fell by 2 degrees at most and the boost
loop gain at DC by 1.5 dB. The OTA took the change. With it the stability
bench reads 52.7 degrees for the boost loops at tt, with 79.4 degrees
differential and 79.7 degrees common mode (``signoff sim signoff/adc.toml
stability --corner tt``, schematic). The slower boost loop crosses close to
the main loop, so the settle and gain rows at every corner carry the check.
