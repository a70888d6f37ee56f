# Wake at enable through the hysteresis switch's gate line

With the hysteresis leg switched at its source by a 1/10 um finger of the mirror row, the threshold
bench woke before its first ramp in one mismatch sample at tt (seed 23, 2026-12-23). WAKE rose
1.8 ms after enable, and the bench stopped with "wake before the ramp". The plain runs at tt and
slow were quiet.

## Cause

The switch's gate is on B, so B gained a Metal3 track in the upper half of channel 1 that runs to
the middle of the mirror row. In the first layout EN_HV and ENB_HV ran beside it as shields, and
beside B in the lower half of channel 2 too, as far as B ran. Magic extracted 37 fF from EN_HV and
16 fF from ENB_HV onto B, against 2.0 and 2.1 fF before the change. Both switch at enable, EN_HV up
and ENB_HV down, so B rose to 1.0 V there. B's 90 pA sink took 1.8 ms to empty it, and meanwhile
the stretcher's pull-down, whose gate is B, held X low and WAKE rose. The schematic, which has no
wiring, lifted B by 1 mV.

## Fix

The shields are VDD tracks from the VDD strap. B now takes 2.0 fF from EN_HV and 0.7 fF from ENB_HV,
and the same deck lifts B by 80 mV at enable, against 55 mV before the change (ngspice on the
sample's deck, with the threshold stage swapped). With the final layout the sample ran through the
whole bisection (Timestep too small at a trip, section Stalled samples after the hysteresis
change).
