Stage 1's decision remembers the one before
===========================================

Seen
----

The convert bench's slow ramp across stage 1's threshold (local run of
``signoff sim signoff/adc.toml convert --corner slow_cold``, transistors,
trapezoidal integration with a 0.4 ns largest step) steps the input by
0.26 mV a sample. Stage 1's decision reads 0 up to -1.96 mV and 1 from
+1.69 mV, and between them it alternates from sample to sample: 1 at
-1.70 mV, 0 at -1.43 mV, 1 at -1.17 mV, and so on to 0 at +1.44 mV. So the
threshold for one sample sits about 1.6 mV below zero after a 0 and about
1.6 mV above zero after a 1. The same pattern came out of the same ramp
integrated with gear, so it is the circuit's and not the integrator's.
The middle of the alternating span, -0.13 mV, is where the threshold would
sit without the memory.

Cause
-----

Not found. In the gear run, with stage 1's comparator nodes saved, the
preamp outputs and the latch's internal nodes (sx, sy) read equal to 1 mV
at the start of the amplify phase of a sample in the alternating span, so
the memory is not held in the latch; it enters in what the preamp
compares. Candidates not yet separated are the previous
residue's charge on stage 1's sampling capacitors reaching the input
sides of the level shift, and charge from the input-side short switch,
whose gate is the flip bootstrap's and so follows the previous residue.

Effect
------

A threshold that moves by 1.6 mV with the previous decision is an offset
of 1.6 mV that depends on the signal. Stage 1's redundancy absorbs 19.8 mV
of comparator error, so the codes are unaffected (the same ramp, corrected
with characterised gaps, reads a DNL of 0.43 LSB and no missing code), but
it spends part of the margin that comparator_offset_sigma already misses.
Whether the offset bench, whose successive approximation alternates its
decisions near the end, sees this memory was not examined.

Not done
--------

The other corners and stages 2 to 9 were not examined, and no bench
measures this memory. A bench for it would ramp a lone stage's input
across its threshold in both directions and from both previous decisions.
