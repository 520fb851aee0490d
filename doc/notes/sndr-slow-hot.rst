SNDR at slow_hot
================

Seen
----

The sndr row is judged on the model, whose bench is not built. On
transistors, the whole converter at slow_hot already falls short of 47 dB
for a full-scale 9.77 MHz sine corrected with the gaps its estimator
reaches. The project's own sine bench runs at tt alone (48.07 dB SNDR,
transistors, CI run of c2bf00c), so it has no figure of its own at
slow_hot, and the case is written here in words.

Cause
-----

Likely the shared stages' settling at the slow corners (design review,
R5-13). The project's own runs point the same way: in the CI run of
c2bf00c (convert bench, transistors), stages 3 to 9 fit gains of 1.738 to
1.750 at slow_hot against 1.774 to 1.778 at tt, and the largest fit
residual of any stage is 3.666 mV at its output at slow_hot (stage 7)
against 0.724 mV at tt (stage 4). The review reads this error as a third
harmonic near -57 dBc; the project has not measured that harmonic.

Fix
---

Not built: about twice the closed-loop bandwidth of the shared cell at the
slow corners (τ at most 3 ns with slewing included, the plan's settling
budget), within the power row, and then the fit residual referred to the
converter's input as a figure of its own. Listed in signoff/pending under
adc:spec:sndr.
