# Threshold stage bias left open

The channel woke the host about 8 ms after every enable at tt, 3.3 V, 27 C, with no input.

## Cause

Inside bobra_threshold the IS bias was wired to an internal net of another name, so the IS current
from the reference never reached the stage. The starved sinks of the inverters had no gate drive,
node B floated up on leakage and the stretcher fired.

## Fix

The bias devices sit on the IS port itself. The enable phase of the ramps bench (row enable_quiet)
covers it at every corner.
