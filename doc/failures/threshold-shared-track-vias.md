# Two Via2 cuts on the shared IS track of the threshold stage

The first DRC run after the bias hold was added to bobra_threshold found one M2.b error (Metal2
space, 0.21 um) and one V2.b error (Via2 space, 0.22 um) at the same place, x = 146.1 um in the
lower channel. LVS matched on that run.

## Cause

The two halves of each channel share their boundary track, so IS is one Metal3 track that both the
wake chain row below and the bias row above drop onto. The new devices moved the wake chain's
nMOS part, and the source strip of the IS clamp (xbiasclamp) landed 0.33 um from the gate of the
second inverter's sink (xinv2n) in the bias row. Their two stubs ended in two Via2 cuts 0.14 um
apart on that track.

## Fix

The IS clamp and the B clamp (xinv1clamp) trade places in the row, which puts the IS strip 2.35 um
from that gate. The next DRC run found no error. When you reorder either row, keep the terminals
on a shared track (IS in the lower channel, RMIRROR in the upper one) at least 0.5 um apart.
