# Head metal and a strap drop in the first DRC run of the reference

The first DRC run of bobra_reference in the kit's KLayout deck found 74 M2.d errors (Metal2 area,
0.144 um2) and two M2.b errors (Metal2 space or notch, 0.21 um). LVS matched on that first run.

## Cause

The kit's rhigh generator puts a Via1 with a Metal2 pad of 0.36 x 0.37 um on each contact head of
a piece, 0.13 um2, and checks no area rule. The block has 37 pieces and so 74 such pads.

The two M2.b errors sat at the right end of the substrate tie rail. The script dropped the rail
onto the VSS strap every 6 um as far as 0.5 um short of the block's right VSS column, so the last
drop, at x = 234.0 um, put its 0.4 um Metal2 pad 0.1 um from the pad of that column's Via2.

## Fix

The script grows the Metal2 of every head to 0.6 x 0.36 um, along the piece and away from its
neighbours, which are 1 um apart. The drops end 3 um short of the VSS column. The next DRC run
found no error.
