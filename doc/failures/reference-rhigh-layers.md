# rhigh pieces that LVS does not see

Written by Magic alone, the GDS of bobra_reference passes the kit's DRC deck, but LVS finds no
rhigh at all. signoff reports that the resistor at (121.24, 0) has no EXTBlock (111/0), so the
layout lacks both resistors of the schematic and NRES and CX end at a single transistor each.

## Cause

Magic's GDS output for an rhigh piece carries GatPoly, SalBlock, pSD and the resistor markers, but
neither EXTBlock nor nSD. Without EXTBlock the extraction takes the piece for no device, and the
kit's deck asks that nSD and pSD be identical over an rhigh (Rhi.b).

## Fix

layout/rhigh_layers.py runs on build/layout/bobra_reference.gds right after Magic, as a step of
`make layout`. It takes the pSD and SalBlock of every piece, closes the 0.1 to 0.14 um gaps between
neighbouring pieces, and writes the pSD block again as pSD, nSD and EXTBlock, and the SalBlock
block as SalBlock. DRC and LVS then pass. A cell that reads this GDS must read it with
`gds readonly true`, or Magic drops the two layers again.
