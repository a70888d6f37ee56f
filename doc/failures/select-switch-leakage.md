# Range ratio falls at the fast corner

The range ratio was 9.24 at ff, 3.6 V, 70 C and 8.27 with ff transistors and wcs passives, against
about 10 at tt (threshold bench, schematic).

## Cause

A sweep of VF on the array alone at the fast corner showed the array current a cell at the trip
point 8 percent higher on the low range than on the high range. Near the trip VF comes within
40 mV of VDD, while a pass switch that is off has its gate at VDD. The 0.5/1 switches then leaked
0.2 pA each from VF into the segments that were off, 2 percent of a cell's current, and the low
range has three such switches against the high range's two switches for ten cells. That current
does not scale with the range.

## Fix

Pass switches of 0.3/10 um leak 12 fA at the same point and still carry a segment's picoamperes
with microvolts of drop. The ratio at the fast corner came back to 9.89.
