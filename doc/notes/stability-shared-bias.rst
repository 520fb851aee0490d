Probes coupling through a shared bias cell
==========================================

With one bias cell for all eight OTAs of the stability deck, the gain-boost
margin read at stage 3 moved from 81 to 76 degrees when only the loads of
stages 1 and 2 changed, and stage 1 read 25.6 degrees by current injection
(tt, schematic).

Cause
-----

The probes of every placement are driven in the same ac run. The boost
amplifiers hang on vbp and vbnc, so a probe current at one OTA's cascode
gate reaches the others through the bias lines and is read there as part of
their own loops.

Fix
---

Every placement of the deck has its own bias cell and 10 uA source, so the
placements no longer share a node apart from the supplies and the
references. Stage 3 now reads the same margin whatever the other
placements carry.
