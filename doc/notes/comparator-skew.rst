Comparator skew against the MDAC
================================

The skew bench (``benches/skew.sp``, stage 1 in place) measured 4.18 mV at
tt, against the specification's 3 mV, in the first run of the whole front end.
The comparator's decision threshold, expressed on the MDAC's sampled input,
moves by that much between a slow input and a full-scale 10 MHz ramp
(25.1 mV/ns), so the two effective sampling instants differ by about 170 ps.

The strobe reaches the comparator's latch tail directly from ph1e, while the
MDAC samples when its top-plate switch, also on ph1e, opens and after its own
input RC of 50 ohm plus the bootstrap against 0.8 pF. The preamp behind the
level shift adds a few hundred picoseconds that are not matched anywhere.
The fix is to match the two paths: delay the strobe by the preamp's delay
less the MDAC's input RC, or speed the preamp up. The rising and falling
ramps were not yet told apart in the figure, and the other corners were not
run.
