# Metal2 notch at the IS bridge under IPA

The same DRC run of bobra_channel that joined the VDD straps found one M2.b error (Metal2 space or
notch, 0.21 um) on IS, under the stage's IS trunk.

## Cause

IS crosses the IPA track on a Metal1 bridge. Its lower Via1 was first placed 0.4 um above the IS
track, with a 0.4 um pad on a 0.3 um line. The pad's lower edge ended 0.05 um above the track, which
left a notch of 0.05 um between the pad and the track.

## Fix

The lower Via1 of the bridge sits on the IS track itself, so its pad overlaps the track. The next
DRC run found no error.
