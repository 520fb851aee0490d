Preamp load that left the latch without gate drive
==================================================

An early preamp had triode NMOS loads of 0.3u/3u with a 20 uA tail, which
put its outputs at 0.34 V at tt. At slow_hot the latch never
fired: the outputs sat at 0.81 V, so the latch input pair, with its source
at 1.07 V, had 0.26 V of gate drive and no q came out of the capture latch
(local run of the offset deck, nominal models).

Cause
-----

A triode load's resistance goes with the inverse of mobility times its
overdrive. From tt to slow_hot the mobility falls by about a third and the
supply by 10%, and as the output rises the load leaves the triode region,
so its resistance rises faster still. In a DC sweep of the preamp alone,
loads of 0.3u/2.5u at 15 uA gave 0.20 V at tt, 0.19 V at slow_cold, 0.35 V
at slow_hot and 0.23 V at fast_hot, so slow_hot alone sets the limit.

Fix
---

The output level at tt was lowered to about 0.2 V with a wider load
(1u/4.4u at 30 uA of tail current). The latch then decides in every offset
sample at slow_hot, at worst 2.2 ns after the strobe for a 2 mV input. This
costs gain, which the offset note takes up.
