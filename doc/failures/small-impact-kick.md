# Small fast impacts missed

A 0.3 V impact at 1e4 V/s that returns as fast, from rest on the low range, did not wake the host
at tt (impact bench, row impact_small_wake). The step bench put the smallest waking impact at
1e4 V/s near 0.55 V at tt.

## Cause

Such an impact lifts VF by about 0.83 of its height for twice its edge time, and VF returns to
rest, since the diodes stay off both ways. The load's 70 pA moves A by millivolts in 60 us, so only
the impact kick can trip the stage. KICK rested near VSS with no current, and VF had to lift it
through the kick capacitor against KICK's own gates to the diode's conduction, near 0.45 V, before
any pull reached A. That took about 0.55 V of VF. On the 0.3 V impact VF rose 0.265 V, KICK
climbed from 0.05 to 0.25 V and A fell by only 22 mV (schematic, tt).

## Attempts

The figures are the fall of A below its rest level on the 0.3 V impact, from a deck that is not
kept in the project. It runs the 0.05 V and the 0.3 V impact of the impact bench from enable on
the low range, with the schematic of every block, in ngspice 45 on 2026-12-23. The first inverter needs about 0.4 V at tt, 0.23 V at fast and 0.5 V at slow. The
0.05 V impact moved A by 3 to 10 mV in every run.

1. A larger kick capacitor and mirror without a bias: 0.5 pF and a 10/4 pull device. A fell 31 mV
   at tt and nothing woke. The diode still had to reach its conduction from zero current.
2. A rest current into KICK and into its replica, with the 0.2 pF capacitor and the 5/4 pull. The
   deck set the current from a current source while its size was sought. 1, 2, 3 and 4 pA gave
   0.175, 0.290, 0.377 and 0.448 V at tt, and only 4 pA woke. At fast 3 pA gave 0.189 V and no
   wake, 4 pA 0.236 V and a wake by a small margin, and at slow 3 pA woke with 0.576 V. A source
   of about 5 pA from PBIAS is a 0.5/100 pMOS, which gave 0.502 V at tt, but two of them did not fit
   the pMOS row beside the floor.
3. A 23 x 11.5 um kick capacitor, about 0.4 pF, with the pull cut to 2.5/4, and a 0.5/30 pMOS from
   PBIAS into KICK and one into KICKREPLICA, about 17 pA each. With the floor at 2.6/50, A fell
   0.737, 0.513 and 0.933 V at tt, fast and slow, and with the final 3.6/40 floor 0.729, 0.504 and
   0.925 V. The 0.3 V impact woke at each corner, and the 0.05 V impact moved A by 6 mV. The pull then
   stands at 53 pA at tt, 3.1 times the bias, since its drain sits at VDD. That pull lowered the trip
   offset, so the floor grew to a 3.6/40, which carries about 46 pA more than the 1/100 did.

A bias from a small pMOS gated by VR was also tried in place of the PBIAS sources, so that the
pull would collapse with the replica when VDD falls. At enable VR still sits near VSS, the source
then carried far more than its rest current, KICK rose to 2.4 V and the fast corner woke at enable.
It was not kept.

## Result

No attempt stands, and the stage stays as it was. The third attempt met every row that was run
without mismatch, but the floor then holds A high with only a few picoamperes beyond a standing
pull of about 50 pA that two mismatched devices set, and its return of that pull tilts over the
corners. The trip offset, in mV:

| Floor | Layout | tt | slow | fast |
|---|---|---|---|---|
| 1/100, no kick bias | schematic | 104.4 | 96.8 | 105.4 |
| 2.6/50 | schematic | 88.3 | 79.4 | 92.1 |
| 3.5/50 | schematic | 94.6 | 84.6 | 98.4 |
| 4/36 | schematic | 114.6 | 100.8 | 117.5 |
| 3.6/40 | schematic | 103.3 | 91.7 | 106.8 |
| 1/100, no kick bias | extracted | 106.7 | 99.4 | 113.0 |
| 3.1/40 | extracted | 100.0 | 89.7 | 112.2 |
| 3.6/40 | extracted | 105.5 | 94.2 | 118.7 |

The schematic rows come from `signoff sim signoff/bobra_threshold.toml threshold_trip --corner
tt,slow,fast --samples 0 --schematic` and the extracted rows from `signoff run
signoff/bobra_threshold.toml`, all on 2026-12-23. The extracted row without the kick bias is the
same trip offset bench on the stage and its layout script as they were before the change.

With the 3.6/40 floor and the three drawn blocks extracted, `signoff sim signoff/bobra.toml BENCH
--corner tt,slow,fast --samples 0` on 2026-12-23 gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| Wakes of the 0.05 V impact | 0 | 0 | 0 |
| Wakes of the 0.3 V impact | 1 | 1 | 1 |
| Smallest waking impact at 1e4 V/s (V) | 0.263 | 0.258 | 0.263 |
| Smallest waking step at 1e4 V/s (V) | 0.105 | 0.098 | 0.107 |
| Low-range threshold (V/s) | 0.985 | 0.742 | 1.403 |

The ramps, margin, power-on and rail benches (rail at 0, 27 and 70 C) and the supply drop bench
without mismatch woke where they must and nowhere else. The fast corner's low-range threshold rose
from 1.383 V/s and missed the 1.4 V/s of the threshold spread stretch row, through its 5.7 mV
higher trip offset. With the row's 10 mismatch samples at each corner, `signoff sim
signoff/bobra.toml drop --corner tt,slow,fast --samples 10` woke on the 0.6 V fall in 6 of the 10
samples at slow, and in none at tt and fast. At slow the floor falls short by the 5.2 mV of trip
offset, and the fall leaves the standing pull in place, so the samples' mismatch decides.
The same run on the schematic at fast alone had given no wake in 10 samples.

A floor large enough for slow raises the trip offset at fast further, and so the threshold at
fast. A return that follows the pull over the corners would need a current taken from the
replica kick, whose bias and mirror match the kick's, and turned onto A, which was not drawn.

A 4.5/40 floor with the rest of the third attempt woke in none of the 10 samples at slow (`signoff
sim signoff/bobra.toml drop --corner slow --samples 10`), and A fell 0.723, 0.499 and 0.919 V at
tt, fast and slow in the deck above. Its extracted trip offset is 117.8, 104.0 and 133.0 mV at tt,
slow and fast, and the low-range threshold at fast 1.453 V/s (`signoff sim signoff/bobra.toml
threshold --corner fast --samples 0`), all on 2026-12-23. The other benches were not run on it.
