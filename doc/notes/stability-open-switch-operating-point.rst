Operating point with open bootstrapped switches
===============================================

The first stability deck with the sampling-phase placements found no
operating point at tt. Gmin and source stepping both failed, and the
transient operating point had not finished after ten minutes of CPU.

Cause
-----

The sampling placements carry 20 open bootstrapped switches (the flip
switches of their own stage and the sampling switches of the next). An open
switch holds its boosted gate at 0 V through two devices in series and its
boost capacitor through a PMOS whose well is its own drain. From the default
start the iteration did not settle once more than four of them were placed.
The exact path was not traced.

Fix
---

The deck gives every open switch's gate a ``.nodeset`` of 0 V, where the
switch holds it anyway. The operating point now converges by dynamic gmin
stepping in 611 iterations.
