Estimator and later gap changes
===============================

In the first version of the logic bench (real-number model with ideal
stages), stage 2 accepted three blocks of the texture scene at G = 1.775 and
moved by 0.16 raw unit, while stage 1 accepted one block of eight. Stage 1's
boundary error went from -0.27 to -0.39 raw unit.

Cause
-----

Stage 1's estimate carries the errors of the later estimated gaps with
weight 1, because its lower edge is read with D = 1 in stages 2 to 4 and its
upper edge with D = 0. That share cancels them at stage 1's own boundary only
while stage 1 is re-estimated after each change. A scene that lets stage 2
update and not stage 1 leaves stage 1 with the old share.

Fix
---

The per-origin memory holds each estimate with the later estimated gaps'
distance from their design values taken out, and a published gap adds the
present distance back. Stage 1 now follows stage 2 at its next block end
whether or not its own block is accepted, and the held blocks no longer leave
a step at its boundary. The logic bench checks a held stage by the blocks it
accepted, not by an unchanged gap, since the gap now follows the later ones.
