# Orientation of the sink mirror input

The first layout of bobra_diode_array was clean in DRC and LVS, but its sink mirror input was
turned by 90 degrees. The ten 10/5 um fingers stood in one column beside the column of sinks, so
the input's current ran at right angles to the current of the sinks that it mirrors.

## Cause

A row of ten fingers is 54 um long. Turned, it matched the height of the sink column, so the turn
was taken for its fit. Transistors of two orientations differ in mobility and in implant shadowing,
and the kit's models know neither. That mismatch of the input against its sinks sets the unit
current, and with it the threshold, and no simulation could have shown it.

## Fix

The input is drawn as five devices of two 10/5 um fingers, stacked beside the sinks in the sinks'
own orientation. The stack is 55 um tall, as the turned device was, and the block grew 0.9 um in
width. The outer contact strips of each device are VSS and meet a substrate tap on each side, and
the middle strip is IPA.
