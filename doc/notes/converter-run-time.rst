Whole-converter run time
========================

The whole converter does not simulate fast enough for CI. The plan allowed
3.8 s a clock cycle; the first cut takes far longer.

What was seen
-------------

All runs at tt, KLU, reltol 1e-3, a sine input, transient from zero with
uic, on a machine that had two or three other ngspice jobs running:

=====================================  ======  ===========  ===============
Deck                                   Cycles  Iterations   Wall time
                                               a timepoint
=====================================  ======  ===========  ===============
stage 1 to 3 in place (frontend.inc)   3.2     5.3          36 s
adc_pipe, stages 1 to 3 only           3.2     13.6         109 s
adc_pipe, whole, no d_cosim            3.2     13.1         298 s
adc_pipe, whole, with d_cosim          10      15.6         844 s
=====================================  ======  ===========  ===============

The whole converter holds about 1,740 PSP transistors (nine stages of about
175, the clock generator with 96 and the final comparator with 64), and each
Newton iteration costs about 14 ms of which 90% is the model's evaluation.
Apart from the device count, the converter needs almost three times as many
Newton iterations a timepoint as the front-end deck built from the same
cells. In the three-stage adc_pipe deck the count fell back to 5.4 when
either the final comparator or the 100 fF wire load of ph1 was removed, but
the whole pipe stayed at 13 without the phase wire loads, so the cause is not
found yet.

Two more effects were found on the way and fixed in the benches. d_cosim
makes ngspice cut trtol from 7 to 1 for the whole circuit, which the decks
undo with ``set xtrtol=7``. References made by B-sources from the supply
doubled the Newton iterations, so the decks use PWL sources that follow the
supply ramp.

What was done
-------------

The benches that need the whole converter (sine and convert) run outside CI,
from ``benches/converter.toml`` by ``make sine`` and ``make convert``. They
split a record into runs that go side by side (eight for the sine), each
with its own warm-up. The rows that only they can fill stay in
signoff/pending. The gain bench, one short whole-converter run a corner with
held inputs, stays in CI.

Next steps are fewer transistors (the comparator has 64, the clock generator
96, and the two sampling switches of one side can share one bootstrap
circuit) and finding what costs the Newton iterations.
