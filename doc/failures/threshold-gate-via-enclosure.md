# Gate vias of the threshold stage under the Via1 enclosure rules

The first DRC run of bobra_threshold in the kit's KLayout deck found 336 V1.c errors (Metal1
enclosure of Via1, 0.01 um) and 57 V1.c1 errors (Metal1 end enclosure), all at the vias that take
the gates of the device rows up to Metal2. LVS matched on that first run.

## Cause

The generator draws a gate contact pad of Metal1 only 0.21 um tall. The script put a 0.2 um Via1
box at the centre of that pad, which leaves 0.01 um of Metal1 above and below a 0.19 um cut. Magic
places its cuts on a fixed grid when it writes the GDS, and the cuts landed up to 0.025 um off the
centre of their boxes, so one side of each pad fell under the rule.

## Fix

The script grows every gate pad that carries a via by 0.2 um away from the diffusion and centres
the via 0.1 um out from the contact. A cut that lands 0.025 um off centre then still has 0.085 um
of Metal1 beyond it. The next DRC run found no error. Keep the same margin wherever a via lands on a pad that the generator
sized for its contact alone.
