# Corners, crossings and mismatch

CI judges every row at the three locked corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, passives
wcs) and fast (ff, 3.6 V, 70 C, passives bcs). The runs on this page are longer and are not part
of CI. Each names its make target and date. All of them ran on the netlists of 2026-12-22, with the
detector, diode array and threshold stage extracted from their layouts and the reference and level
shifter as schematics. signoff prints "on the schematic" for such runs, because two blocks of the
channel are not drawn.

## Crossings

`make -j5 crossings` ran each block's shortest bench at the crossings of the specification's
ranges, from corners/crossings.toml, on 2026-12-22. The startup bench stands for the reference and
the level shifter, the threshold bench for the detector, the diode array and the stage, and the
rail and impact benches for the stage. The slow and cold crossing is the locked slow corner.

| Crossing | Process | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| slow | ss | 3.0 | 0 | wcs |
| fast_low_supply | ff | 3.0 | 70 | bcs |
| fast_slow_passives | ff | 3.6 | 70 | wcs |
| slow_fast_passives | ss | 3.0 | 0 | bcs |
| fast_cold | ff | 3.6 | 0 | bcs |
| typical_cold | tt | 3.3 | 0 | typical |
| typical_hot | tt | 3.3 | 70 | typical |

| Figure | slow | fast_low_supply | fast_slow_passives | slow_fast_passives | fast_cold | typical_cold | typical_hot |
|---|---|---|---|---|---|---|---|
| Low-range threshold (V/s) | 0.752 | 1.340 | 0.694 | 1.558 | 1.373 | 0.982 | 0.964 |
| High-range threshold (V/s) | 7.41 | 13.19 | 6.77 | 15.41 | 13.72 | 9.71 | 9.54 |
| Range ratio | 9.84 | 9.84 | 9.75 | 9.89 | 9.99 | 9.89 | 9.89 |
| Enable to armed (ms) | 0.81 | 0.51 | 0.52 | 0.50 | 0.50 | 0.61 | 0.51 |
| Reference current at enable (percent) | 0.00 | 0.21 | 0.31 | 0.00 | 0.00 | 0.00 | 0.10 |
| Supply falls and rises that wake, at 0, 27 and 70 C | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Impacts that wake, of six | 6 | 6 | 6 | 6 | FAST_COLD_IMPACT | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | 20.9 | 22.6 | 49.4 | 12.1 | FAST_COLD_WIDTH | 21.1 | 27.8 |

At tt the low-range threshold holds within 1.8 percent over 0 to 70 C (0.982, 0.975 from CI's tt
run and 0.964 V/s), so the flatness does not rest on the pairing of cold with slow and hot with
fast. The two crossings of the transistors against the passives are the extremes: 0.694 V/s with
wcs passives at ff, 70 C and 1.558 V/s with bcs passives at ss, 0 C. They still keep 16 and
7 percent of slope margin to the 0.6 and 1.67 V/s ramps of the margin rows, which were judged by
the threshold figures here, not by running the margin bench at the crossings.

Misses at the crossings:

- The stretch row threshold_spread (0.7 to 1.4 V/s) misses at fast_slow_passives (0.694 V/s) and
  at slow_fast_passives (1.558 V/s). It gates nothing. The spread comes from rhigh and cmim, which
  move the threshold as Cc / R, and which the production trim of the discharge bias is meant to take
  out.
- signoff also prints threshold_low (0.7 to 1.3 V/s) as missed at fast_cold, fast_low_supply and
  slow_fast_passives. That row holds at tt alone, so these lines are not misses of the
  specification.

The range ratio at ff transistors with wcs passives, 8.27 on the first cut, is now 9.75.

## Mismatch

MISMATCH_SECTION

## Tolerance check

TOLERANCE_SECTION
