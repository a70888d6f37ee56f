# Wake at power-on and after a supply dip

With EN already high, VDD rising from 0 to 3.3 V in 1 ms gave a WAKE pulse of about 14 ms at every
corner, and so did a dip of VDD to 1.5 V for 1 ms while armed (power-on bench, schematic).

## Cause

At power-on the reference is not running yet, so the starved inverters of the threshold stage
have no bias. The stretch node X started at VSS on its capacitor to VSS, Z lagged VDD, and WAKE_HV
followed VDD. After the dip, VF was still near the low supply while VDD came back within 100 us,
so the trip device was weak, A lagged VDD by 0.4 V through the trip device's gate capacitance, and
the first inverter fired.

## Fix

Two attempts, the second of which stands.

1. The stretch capacitor became a pMOS gate to VDD, and a flag READY, charged from PBIAS, held X and
   Z idle through 0.5/1 pMOS switches until the bias ran. It passed the power-on bench on the
   schematic, but a review of the change found it failing with the blocks extracted: the start
   nodes of the reference were charged only while EN was low, so with EN high from power-on the
   CTAT core came up 368 ms late at slow; the hold switches lost to 1/1 pull-downs driven by
   floating nodes; and after a dip READY rode up with VDD and held nothing.
2. Each core of the reference has its own start node on a pMOS gate to VDD, discharged only by its
   own core, so both start with the supply. A bias hold HOLD sits on a 4/4 pMOS gate to VDD, so the
   supply's rise lifts it. While it is high it clamps B and Y low and, through its inverse, pulls X
   and Z up, so no device fights another. One bias unit empties it once the bias runs. A and Z have
   4/4 pMOS gate capacitors to VDD, and the stretch capacitor stays a gate to VDD.

The power-on bench (rows poweron_quiet and poweron_wake) then gives no wake and a wake on the
following 2 V/s ramp at tt, slow and fast on the schematic, and at tt with the three drawn blocks
extracted (`signoff sim` runs of 2026-12-22).
