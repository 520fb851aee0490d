Estimator bin edges on uneven levels
====================================

With the bin edges at their nominal positions, the estimator read stage 2
0.24 raw unit low at G = 1.780 on a uniform input (logic bench, uniform case,
real-number model with ideal stages), although it averaged 32 grid positions
across the bin. With 16 grid positions stage 4 was 0.28 raw unit low at
G = 1.775.

Cause
-----

The corrected backend levels are 0.29 to 0.78 raw unit apart, and every
sample lands on a level. A nominal bin edge cuts through the level below it,
so a bin's count covers a span that starts at the first level inside the bin,
not at the edge. The partly covered edge bin is the one that suffers, and the
shortfall depends on the level widths near each side of the gap, which differ
between the two sides. Moving the origin averages the cut but leaves a bias
of about 0.1 to 0.2 raw unit.

Fix
---

The estimator keeps the lowest level seen in each half bin and measures from
it. The outer bin's density is its count over the span from level to level,
and the edge lies the edge bin's count divided by that density past the
edge bin's own first level. On the same bench every stage then stayed within
0.11 raw unit on the uniform input and the sine at G = 1.775, 1.780 and
1.785. This costs 56 flops for the lowest levels and one small multiplier.
