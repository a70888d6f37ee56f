# ngspice stalls in power-down at the slow corner

A threshold run at ss, 3.0 V, 0 C with mismatch had not left the 1 ms power-down phase of its first
trial after 17 minutes of CPU time. The plain slow run was fast.

## Cause

The stretch capacitor was a cap_cmim from X to VSS. The kit's cmim model puts 55 mohm in series
with the capacitance, and X rests at VDD in power-down. Removing the threshold stage, then that one
capacitor, brought the run back to 59 time points for 5 us. Which seed and corner stall depends on
rounding, so a plain run can pass while a mismatch sample stalls.

## Fix

The stretch capacitor is the gate of a 6/6 um hv nMOS. Nodes between two devices that are off in
power-down were also removed: the trip pair is cut at its drains, the segment nodes and the diode
header node of the array are clamped to VSS, the start-up stack of the reference has its enable
device on top, and the hysteresis leg switches its gate. Every mismatch sample of the threshold
bench runs these phases.

The hysteresis leg later got its switch at the source instead, so that it breaks before it makes and
no gate floats. Its source node LEG now sits between two devices that are off in power-down. Every
mismatch sample of the supply drop bench and the reruns of the stalled samples passed the power-down
phase with it (Timestep too small at a trip, section Stalled samples after the hysteresis change).
