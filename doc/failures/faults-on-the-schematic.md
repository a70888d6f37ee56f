# Planted faults that missed the drawn blocks

The CI run of a16d2bd, the first on the whole drawn macro, failed its planted faults.
reference_output_length left the model's low-range threshold where it was, and wake_latched left
four right decisions at tt, so neither row went from pass to fail.

## Cause

Both patches changed only the schematic, spice/bobra_reference.spice and
spice/bobra_level_shift.spice. Once the reference and the level shifter were drawn, every row ran
on the extraction of their layouts, which the patches did not touch.

## Fix

Each patch now draws the same change in the block's layout script as well, and its fault runs
`make extract` before the rows. reference_output_length gives the CTAT output unit of IPA a gate
4 um long in the row of layout/bobra_reference.tcl. wake_latched adds the keeper, 2/0.13 um
instead of the schematic's former 4/0.13 um, to the core nMOS row of layout/bobra_level_shift.tcl,
since a 4 um device made that row 2 um taller and the top cell's wires then missed the level
shifter's pins. The patched layouts pass LVS against the patched schematics, and the flat
extraction of the whole macro differs from the clean one by that one device alone.

In patched copies, `signoff sim signoff/bobra.toml channel --corner tt` gave 0 right decisions
with wake_latched, and `signoff sim signoff/bobra.toml model --corner tt` gave a model threshold of
1.712 V/s with reference_output_length, both on 2026-12-23 before the netlist reduction of
`make extract`.
