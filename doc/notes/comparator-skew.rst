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
less the MDAC's input RC, or speed the preamp up. The CI run of the whole
sign-off then gave 0.64 mV at slow_cold, 4.83 mV at slow_hot and 8.34 mV at
fast_hot, so the mismatch grows as the devices get faster, which points at a
fixed delay in the strobe or top-plate path rather than at the preamp alone.
The rising and falling ramps are not yet told apart in the figure.
