# TopMetal2 obstruction written into the GDS

After the script first obstructed TopMetal2 for the LEF, the extraction of bobra_channel gave VF
and VR about 6 fF less than before (136.8 to 130.5 fF on VF), and VDD to VSS 46 fF less, with no
wire moved. DRC and LVS passed.

## Cause

The obstruction was painted over the whole macro before the straps, as the Metal7 obstruction type
of the kit's tech file. Magic writes that type into the GDS as TopMetal2's no-fill layer (134/23),
and the extraction reads it back as a plane over the macro that shields the wires below from each
other and from the substrate. The capacitance of the wiring then came out too low.

## Fix

The script paints the obstruction only between the straps and only after it has written the GDS,
just before `lef write`. The GDS holds no 134/23, the LEF still obstructs TopMetal2 outside the
straps, and the extraction gives 136.8 fF on VF again. Draw any LEF-only shape after the GDS is
written.
