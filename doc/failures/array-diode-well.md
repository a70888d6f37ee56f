# Well of the diode array

After the bodies of the diodes and the pass switches moved from VDD to VDIODE in
spice/bobra_diode_array.spice, LVS of bobra_diode_array failed. The layout still had the diodes, the
pass switches and the header in one n-well, tied to VDD, so eighteen pMOS bodies sat on the wrong
net.

## Cause

With the shared well on VDD, the drain junctions of the pass switches on VF are reverse biased by
the full supply in power-down, while VF is parked at VSS. They leaked 79 fA onto VF at ff, 3.6 V
and 70 C, 1.2 percent of a cell's sink current. The header must keep its body on VDD, because its
drain VDIODE is clamped to VSS in power-down and a body there would forward bias its source.

## Fix

The diodes and the pass switches sit in a well of their own, an inverted L that is narrow beside the
diode column and full width under the pass switches. Its tie ring is on VDIODE and still runs
0.66 um from every diode drain, so a segment node that a fast impact lifts above VDIODE conducts into
a tie close by. The VDIODE strap along the diode sources runs down to the ring's bottom side, and the
header's drain wire crosses its left side. The header moved 4 um down into the notch of the L, in a
well of its own with ties to VDD on three sides, 1.8 um from the VDIODE well (NW.b1). The dummy
diodes now have every terminal on VDIODE through the ring. The block kept its size.
