# VSS strip too close to the detectors' Metal5 plates

The first DRC run of bobra_channel in the kit's KLayout deck, with the top row alone, found two
M5.f errors, one at each detector. There was no other error.

## Cause

The VSS strip on Metal5 along the top of the top row was drawn 0.35 um above the detectors'
Metal5 plates. That meets M5.b (0.21 um), but the plates are 60 um wide, and M5.f asks for 0.6 um
beside a line wider than 5 um over a parallel run of more than 10 um.

## Fix

The strip starts 0.85 um above the plates. Keep every Metal5 line 0.6 um from the detectors'
plates and from the kick capacitors' bottom plates, which are wide lines too.
