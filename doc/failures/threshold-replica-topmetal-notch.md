# TopMetal1 notch at the replica kick capacitor

The first DRC run of bobra_threshold with the replica kick capacitor found one TM1.b error
(TopMetal1 space or notch, 1.64 um) at (98.76, 46.44) um. LVS matched on that run.

## Cause

VR reaches the replica capacitor from the lower gate line of the pair, so its TopMetal1 strap climbs
from the via stack to the height of the VF strap before it turns onto the top plate. With the stack
placed as far from the bottom plate as the VF stack, 1.6 um, the climb ran 1.4 um from the
capacitor's TopMetal1, and the two formed a notch under the turn.

## Fix

The replica's stack sits 0.5 um further left, so the climb runs 1.9 um from the top plate. The next
DRC run found no error (`signoff run signoff/bobra_threshold.toml`, 2026-12-23).
