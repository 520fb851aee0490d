Latch pairs dominated the comparator offset
===========================================

The first comparator, with a 3 um2 preamp pair behind 80 fF level-shift
capacitors and a strobed latch of minimum-size devices, drew samples of -5.6,
-0.7, -2.1, -7.0, 4.3 and -4.4 mV from the offset bench at tt, a sigma near
4.1 mV against the 4 mV limit.

Cause
-----

A 5 mV shift on the gate of one device at a time (offset bench at tt with
nominal models) gives each device's weight in the input-referred offset.
Scaled by the threshold sigma of each device and by the square root of two
for a pair, the first cut had these terms:

====================================  ===========  ==========
Pair                                  Size         Sigma (mV)
====================================  ===========  ==========
preamp input                          6u/0.5u      2.5
latch cross-coupled PMOS              1u/0.13u     2.8
latch cross-coupled NMOS              1u/0.13u     2.2
latch input                           2u/0.5u      1.7
preamp loads                          0.5u/3u      0.5
====================================  ===========  ==========

The preamp gain near 4 does little against minimum-size latch devices. The
NMOS pair is the worst of them, because the outputs of this PMOS-input latch
rise together until they pass the NMOS threshold, and the NMOS pair then
decides on what imbalance is left.

Fix
---

The latch input pair went to 4u/0.5u, the PMOS pair to 3u/0.2u and the tail
to 4u. That first step moved weight onto the NMOS pair (2u/0.2u gave 2.6 mV)
and a partial run of 14 samples still showed 4.7 mV. The NMOS pair is now
4u/0.4u, where it weighs 1.6 mV, and the sum of the threshold terms is
3.4 mV. The larger latch is slower: at slow_hot a 5 mV input decides about
1.8 ns after the strobe.

This is not yet enough. The offset bench over 30 samples at tt gives a sigma
of 4.76 mV, so the row is still missed. The threshold terms above leave about
3.4 mV unexplained in quadrature, which points at the width, length and
mobility mismatch of the short latch devices and at the common-mode kick of
about 170 mV that the latch tail puts on the preamp outputs when the strobe
falls. The next step is a latch that does not rely on its NMOS pair to decide
(a double-tail latch, or more preamp gain ahead of this one).
