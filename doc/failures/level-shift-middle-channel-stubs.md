# Metal2 wires of both rows meeting in the level shifter's middle channel

The first build of layout/bobra_level_shift.tcl stopped before it wrote a GDS, because its own
check of the Metal2 wires found two pairs of nets closer than the 0.21 um Metal2 space, both in the
middle channel. The EN_HV wire at x = 19.94 um overlapped the ABSENTB wire at x = 20.10 um, and the
RANGE_HV wire at x = 32.24 um ended 0.2 um from the ENB_HV wire at x = 32.64 um.

## Cause

The nMOS row below the middle channel and the lower pMOS row above it drop their terminals onto
the same tracks. A wire from the nMOS row to an hv output near the top of the channel and a wire
from the pMOS row to a still net lower down overlap in height, so they must not share an x. With
both rows starting at the same x, the drain of xenpull2 fell under the gate of xforcep, and the
drain of xrangepull2 beside the gate of xrangehead.

## Fix

The lower pMOS row starts 1.6 um right of the nMOS row. Shifts of 0.3 to 1.3 um and of 2.0 um still
left one or two pairs too close, and 1.6 um left none. The check stops the build with the places
of every pair, so a change to either row or to the track order shows at once where it clashes.
The next build passed the kit's DRC deck with no error, and LVS matched.
