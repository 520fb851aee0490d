Estimator learnt ratio goes stale
=================================

With the halves of each outer bin judged against a ratio that each origin
learnt on its last accepted block, the sine case held stage 1 at the same
origins on every visit, and two of its 16 origins were not accepted in two
turns (G = 1.775, logic bench, real-number model). At one origin the inner
half held 37 of 116 samples against a learnt share of 3/4, at the next 82 of
119 against 1/4.

Cause
-----

The ratio of a half bin pair is set by which levels fall into each half, and
the levels of stage k's input move whenever a later gap is published again.
A move of a tenth of a raw unit carries a level of up to 0.78 raw unit across
a half-bin edge, so a ratio learnt a few turns earlier no longer holds. The
stored ratios also took 512 of the 1,481 flops.

Fix
---

The estimator already keeps the lowest level of each half bin for its edges,
so the span of each half from level to level is known in the same block, and
the halves are judged against those spans. The ring keeps only the 6-bit
estimates. All cases of the logic bench then passed at the three gains.
