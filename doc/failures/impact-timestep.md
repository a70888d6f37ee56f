# Impact bench stops with timestep too small

At ss, 3.0 V, 0 C the impact bench stopped 0.7 ms into the high-range impact with "Timestep too
small, trouble with node pie".

## Cause

The 1000 V/s edge drives VF above VDD, where the diode junctions clamp it, while PIE carries the
edge through the ESD clamps. The default truncation error allowed steps that the next Newton
solution could not follow.

## Fix

Every simulation runs with trtol=1, set once in signoff/bobra.toml. A mismatch sample of the
threshold bench stopped the same way at tt, at the moment of a trip, and passed with it. The run then takes about 100 s of CPU time at the slow corner and
passes. reltol=1e-4 did not help there, and maxord=2 failed the same way. A shunt on every node did
help, and was refused because it adds leakage to VF.
