Estimator bench inputs
======================

Two inputs of the first logic bench made the estimator hold every block: a
sine at 0.1234567 of the sample rate, and the synthesised scenes written as
8-bit images.

Cause
-----

Both inputs were combs. The sine frequency is close to 10/81, so a block of
4096 samples held about 81 input values, and an 8-bit scene held 256 input
levels 1.35 raw units apart. Half bins of 2 raw units then saw one or two
teeth of the comb, and the shape checks rightly refused the blocks.

Fix
---

The sine runs at (3 - √5)/2 of the sample rate, whose phases follow the
golden-ratio sequence, the most even of all. The frequency tried next,
(√5 - 1)/16, interleaves eight such sequences and still put 33 to 80 samples
into half bins of stage 1 that should have held about 60 each. The scenes
are written with 16 bits, as the analog pixel levels are continuous. A sensor can still deliver a comb, for example a digitally
generated test pattern, and the estimator then holds its gaps.
