# Park switch metal under the area and spacing rules

The first DRC run of bobra_detector in the kit's KLayout deck found three errors, all at the park
switch. LVS matched on that first run.

## Cause

The kit's generator draws the 0.3/20 um sg13_hv_nmos with one contact on each end. That leaves
0.063 um2 of Metal1 on the drain, where M1.d asks for 0.09 um2, and a Metal2 pad of 0.058 um2 on the
source, where M2.d asks for 0.144 um2. The generator checks neither rule, so every narrow device
that it draws carries the same two errors.

The third error was in the script. The VSS tab was first drawn 2 um wide below the substrate ring,
under the lower gate strip. The ring's Metal1 then became a wide line beside that strip for more than
1 um, where M1.e asks for 0.22 um and the generator leaves 0.185 um.

## Fix

The script grows the drain's Metal1 pad away from the gate and the source's Metal2 pad away from
the gate strips. The VSS tab sits right of the ring, past the end of the gate strips. Check the pads
of every narrow device in the diode array and the threshold stage the same way.
