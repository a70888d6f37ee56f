# Leakage onto the parked VF in power-down

The leakage bench at ff, 3.6 V, 70 C asks that the current onto VF from every device but the diodes
and sinks stay under 1 percent of one cell's sink current (6.7 pA there), armed and in power-down.
Armed, it was about 0.3 percent. In power-down, with VF parked at VSS, it was far over.

## Attempts

1. First drawn array: 10.3 pA from the array onto VF in power-down, 153 percent. The pass
   switches that were off had their gates at VDD while VF and the segments sat at VSS, and each
   leaked 2.6 pA by gate-induced drain leakage.
2. The level shifter pulls both range outputs low in power-down, and the 4-cell segment, which no
   range selects, lost its switch. 79 fA remained, 1.18 percent: the p+ diffusions of the switches on
   VF, reverse biased by 3.6 V against their well on VDD.
3. The diodes and the pass switches sit in a well of their own on VDIODE, the header's drain, which
   is at VSS in power-down. Their junctions then carry no bias. The array's share in power-down fell
   to attoamperes, and the worst case of the bench is 0.41 percent, armed with VF at VDD - 0.1 V,
   where the detector's park switch gives most of it.

## Fix

The third attempt (`signoff sim signoff/bobra.toml leakage --corner fast`, 2026-12-22, with the
array extracted from its redrawn layout). Armed, VDIODE sits within microvolts of VDD, so nothing
else moves.
