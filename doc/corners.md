# Corners, crossings and mismatch

CI judges every row at the three locked corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, passives
wcs) and fast (ff, 3.6 V, 70 C, passives bcs). The runs on this page are longer and are not part
of CI. Each names its make target and date. The section Crossings on the whole macro comes from
the flat extraction of the whole drawn macro. The sections after it ran on the netlists of
2026-12-22 and 2026-12-23, with the detector, diode array and threshold stage extracted from their
layouts and the reference and level shifter as schematics. signoff prints "on the schematic" for
every run, since the benches drive EN and RANGE from the kit's inverter sg13g2_inv_1, whose
schematic it takes.

## Crossings on the whole macro

`make -j 7 crossings` ran on commit 62c4007 on 2026-12-23, on the flat extraction of the whole
macro with its fingers merged (`make extract`), with 40 runs in 30.4 minutes of wall time and
108 minutes of CPU time. The crossings are those of the section Crossings below, with
slow_high_supply as in the section Power sequencing crossing.

| Figure | slow | fast_low_supply | fast_slow_passives | slow_fast_passives | fast_cold | typical_cold | typical_hot | slow_high_supply |
|---|---|---|---|---|---|---|---|---|
| Low-range threshold (V/s) | 0.750 | 1.335 | 0.687 | 1.552 | 1.369 | 0.978 | 0.958 | 0.768 |
| High-range threshold (V/s) | 7.38 | 13.15 | 6.66 | 15.36 | 13.67 | 9.68 | 9.52 | 7.56 |
| Range ratio | 9.84 | 9.84 | 9.70 | 9.89 | 9.99 | 9.89 | 9.94 | 9.84 |
| Enable to armed (ms) | 0.72 | 0.51 | 0.52 | 0.51 | 0.51 | 0.53 | 0.52 | 0.68 |
| Reference current at enable (percent) | 0.00 | 0.19 | 0.22 | 0.00 | -0.03 | 0.00 | 0.08 | 0.00 |
| VDD current with VDDL absent (nA) | 0.0002 | 0.101 | no figure | 0.0003 | 0.032 | 0.0013 | 0.035 | 0.0004 |
| Wakes while VDDL returns, of its ramp after, of a VDDL loss, of its ramp after | 0, 1, 0, 1 | 0, 1, 0, 1 | no figure | 0, 1, 0, 1 | 0, 1, 0, 1 | 0, 1, 0, 1 | 0, 1, 0, 1 | 0, 1, 0, 1 |
| Peak of WAKE while VDDL rises (mV) | 5.3 | 0.6 | no figure | 5.9 | 1.1 | 2.4 | 0.8 | 5.7 |
| Supply falls, rises and RANGE changes that wake, at 0, 27 and 70 C | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Impacts that wake, of six | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | 22.6 | 24.6 | 54.5 | 13.1 | 21.5 | 22.8 | 30.2 | 27.7 |
| Small impacts, 0.05 V and 0.3 V at 1e4 V/s, that wake | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

Against the core-only run of the section Crossings, the low-range threshold fell by 0.3 to
1.0 percent (0.752 to 0.750 V/s at slow, 1.340 to 1.335 at fast_low_supply, 0.694 to 0.687 at
fast_slow_passives, 1.558 to 1.552 at slow_fast_passives, 1.373 to 1.369 at fast_cold, 0.982 to
0.978 at typical_cold, 0.964 to 0.958 at typical_hot), and the range ratio by at most 0.05. The
shortest WAKE pulse of an impact grew by 1 to 5 ms, with 54.5 ms against 49.4 at fast_slow_passives.

Misses and gaps:

- The sequence bench at fast_slow_passives (ff, 3.6 V, 70 C, wcs passives) gave no figure: ngspice
  had not finished its transient after signoff's 30 minutes. Its six rows have no value at that
  crossing. The same bench met every row at the other seven crossings. A second run of
  `make build/crossings_sequence_fast_slow_passives.log` was stopped before its end to free the
  machine for the CI run, and a third, on commit e15cb64, again had not finished after 30
  minutes. Copies of its deck with earlier stop times ran to 2.9 s in 108 s of CPU time but had
  not reached 3.0 s after 5 minutes, so the steps crawl at the trip of the 2 V/s ramp that follows
  the 20 ms loss of VDDL, which starts at 2.882 s. It stands on signoff/pending as
  crossings_sequence_stall.
- impact_small_wake misses at every crossing, as at the locked corners. It stands on
  signoff/pending.
- threshold_spread (0.7 to 1.4 V/s), a stretch row, misses at fast_slow_passives (0.687 V/s) and
  slow_fast_passives (1.552 V/s), as on the core-only run.
- signoff prints threshold_low (0.7 to 1.3 V/s) as missed at fast_low_supply, fast_slow_passives,
  slow_fast_passives and fast_cold. That row holds at tt alone, so these lines are not misses of
  the specification.

## Crossings

`make -j5 crossings` ran each block's shortest bench at the crossings of the specification's
ranges, from corners/crossings.toml, on 2026-12-22, before the WAKE down-shifter was given longer
devices. That change moves only the edges of WAKE, which these benches read only as wake counts and
pulse widths of milliseconds. The startup bench stands for the reference and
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
| Impacts that wake, of six | 6 | 6 | 6 | 6 | 6 (rerun) | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | 20.9 | 22.6 | 49.4 | 12.1 | 19.8 (rerun) | 21.1 | 27.8 |

At tt the low-range threshold holds within 1.8 percent over 0 to 70 C (0.982, 0.975 from CI's tt
run and 0.964 V/s), so the flatness does not rest on the pairing of cold with slow and hot with
fast. The two crossings of the transistors against the passives are the extremes: 0.694 V/s with
wcs passives at ff, 70 C and 1.558 V/s with bcs passives at ss, 0 C. They still keep 16 and
7 percent of slope margin to the 0.6 and 1.67 V/s ramps of the margin rows, which were judged by
the threshold figures here, not by running the margin bench at the crossings.

Misses at the crossings:

- The impact bench at fast_cold (ff, 3.6 V, 0 C, bcs passives) did not finish in the crossing run:
  ngspice had not finished the transient after signoff's 30 minutes. A run of
  `make build/crossings_impact_fast_cold.log` on 2026-12-22 finished in about 4 minutes and met both
  rows, with 6 of 6 impacts waking and a shortest WAKE pulse of 19.8 ms. The bench had not changed
  in between, so the earlier stop is taken for one more case of the stalls in
  doc/failures/timestep-gate-nodes.md.

- The stretch row threshold_spread (0.7 to 1.4 V/s) misses at fast_slow_passives (0.694 V/s) and
  at slow_fast_passives (1.558 V/s). It gates nothing. The spread comes from rhigh and cmim, which
  move the threshold as Cc / R, and which the production trim of the discharge bias is meant to take
  out.
- signoff also prints threshold_low (0.7 to 1.3 V/s) as missed at fast_cold, fast_low_supply and
  slow_fast_passives. That row holds at tt alone, so these lines are not misses of the
  specification.

The range ratio at ff transistors with wcs passives, 8.27 on the first cut, is now 9.75.

## Power sequencing crossing

The crossing slow_high_supply in corners/crossings.toml puts the up-shifters' least drive, ss
gates at 0 C with VDDL at 1.08 V, against the most VDD on their loads and on the keeper of the
VDDL-absent sense. Its VDDL is the lowest of the logic rail, not the one that goes with 3.6 V.
`make crossings` now runs this crossing and the sequence bench at every crossing, but the table of
the section Crossings comes from its run before they were added, and `make crossings` has not run
since. The runs below were `signoff sim corners/crossings.toml sequence
--corner slow_high_supply --samples 0` and the same for the startup bench, on 2026-12-23, with
the detector, diode array and threshold stage extracted and the reference and level shifter as
schematics.

| Crossing | Process | VDD (V) | VDDL (V) | Temp (C) | Passives |
|---|---|---|---|---|---|
| slow_high_supply | ss | 3.6 | 1.08 | 0 | wcs |

| Figure | Row | slow_high_supply |
|---|---|---|
| VDD current 20 to 45 ms after VDD rises alone (nA) | at most 10 | 0.00043 |
| EN_HV, ENB_HV with VDDL absent (V) | | 0.0, 3.6 |
| Wakes while VDDL returns and at enable | 0 | 0 |
| Wakes of the 2 V/s ramp after them | exactly 1 | 1 |
| Peak of WAKE while VDDL rises (V) | at most 0.3 | 0.0050 |
| Wakes from a 20 ms loss of VDDL while armed to the next ramp | 0 | 0 |
| Wakes of the 2 V/s ramp after it | exactly 1 | 1 |
| EN_HV low after VDDL starts to fall (ms) | | 5.6 |
| Enable to armed (ms) | at most 2 | 0.77 |
| Reference current at enable (percent) | at most 1 | 0.00 |

Every row is met. The ramp after VDDL returns wakes only once the sense has been cleared, so it
shows that the clearing nMOS, with 1.08 V on its gate, wins against the keeper at 3.6 V.
These runs had a 4/4 core pMOS as the gate capacitor on WAKELOWB. An 8/8 thick-oxide pMOS replaced
it after a stall at the slow corner (Macro half-armed while VDDL is absent, section Stall on
WAKELOWB). The sequence bench at the crossing was run again with it (`signoff sim
corners/crossings.toml sequence --corner slow_high_supply --samples 0`, 2026-12-23) and met every
row: 0.00040 nA with VDDL absent, a WAKE peak of 4.3 mV, 0 and 1 wakes in both cases, and EN_HV low
5.3 ms after VDDL starts to fall. The startup bench was not run again, since the capacitor sits on
the WAKE path, which that bench does not judge.

## Mismatch

`make mismatch` runs the range ratio with 100 samples at tt, and the ramps and margin benches with
30 samples each at slow and at fast. Its runs on 2026-12-22 were
`signoff sim signoff/bobra.toml threshold --corner tt --samples 100` and
`signoff sim corners/mismatch.toml BENCH --corner CORNER --samples 30` for the ramps and margin
benches at slow and fast, on the drawn core. The figures below were read from the log of each
sample, since signoff leaves a row without a table when one of its samples gives no value.

| Figure, 99 samples at tt | Mean | Sigma | Least | Greatest | Limit | Samples outside |
|---|---|---|---|---|---|---|
| Range ratio | 9.877 | 0.435 | 8.94 | 11.06 | 8 to 12 | none |
| Low-range threshold (V/s) | 0.978 | 0.051 | 0.850 | 1.086 | 0.7 to 1.3 | none |
| High-range threshold (V/s) | 9.64 | 0.32 | 8.81 | 10.60 | | |

Sample 23 gave no value, because ngspice stopped with "Timestep too small" on the lead node at
0.459 s, in the third trial of the high range. Run alone with a pivot floor under gmin, the same
sample gave a range ratio of 9.84 (high-range threshold 9.46 V/s), but the floor moved the stops
to other samples, so it is not in the table (doc/failures/timestep-gate-nodes.md). The sigma of
the range ratio is 4.4 percent of its mean, so 8.0 lies 4.3 sigma below the mean. The 10 samples of each corner in the CI run give the range ratio
from 9.16 to 10.48 at tt, 9.02 to 10.53 at slow and 9.33 to 10.38 at fast, and the low-range
threshold from 0.675 V/s at slow to 1.494 V/s at fast, inside the 0.6 and 1.67 V/s ramps of the
margin rows.

| Bench, 30 samples | Samples that met every row | Samples that gave no value | Samples that missed a row |
|---|---|---|---|
| ramps at slow | 28 | 2, "Timestep too small" on the lead node (sample 12 at 13.10 s) | none |
| ramps at fast | 30 | none | none |
| margin at slow | 28 | 2, "Timestep too small" on the lead node (sample 8 at 11.65 s, sample 14 at 11.62 s, both in a 0.6 V/s ramp) | none |
| margin at fast | 30 | none | none |

The ramps rows are ramps_slow, ramps_fast and enable_quiet (0, 3 and 0 wakes in every sample that
ran). The margin rows are the four margin rows (0, 3, 0 and 3 wakes in every sample that ran). The
ramps runs are those of Ramps with 30 mismatch samples below. In every run without mismatch the
benches met their rows at both corners. The stops are the stalls of
doc/failures/timestep-gate-nodes.md, and the samples that stopped have no figure.

## Tolerance check

`make tolerance` runs the threshold and ramps benches at tt four times. The plain run has the
options of signoff/bobra.toml. The second drops the 10 fF node floor
(corners/tolerance_cshunt.toml). The third takes the patch in charge form (`--at chargeform=1`),
its charge source across 25.2 nF, which is the same circuit as the series form. The fourth takes
the charge form with gmin and abstol at 1e-17 (corners/tolerance_gmin.toml) and is compared with
the third. Runs of 2026-12-22 on the drawn core, with reltol=1e-4 (`make -j 4 tolerance`):

| Run | Against | Figure | Before | After | Change |
|---|---|---|---|---|---|
| no node floor | plain | threshold, low range (V/s) | 0.98495 | 0.98151 | -0.35 percent |
| no node floor | plain | threshold, high range (V/s) | 9.6959 | 9.662 | -0.35 percent |
| no node floor | plain | range ratio | 9.844 | 9.844 | none |
| no node floor | plain | ramps, wakes at enable, at 0.5 V/s and at 2 V/s | 0, 0, 3 | 0, 0, 3 | none |
| charge form | plain | threshold, low and high range (V/s) | 0.98495, 9.6959 | 0.98495, 9.6959 | none |
| charge form | plain | ramps, wakes | 0, 0, 3 | 0, 0, 3 | none |
| gmin and abstol at 1e-17 | charge form | threshold, low and high range (V/s) | 0.98495, 9.6959 | 0.98495, 9.6959 | none |
| gmin and abstol at 1e-17 | charge form | ramps, wakes | 0, 0, 3 | 0, 0, 3 | none |

Every figure moves by less than 1 percent. Without the node floor both thresholds move by one step
of the bisection, which ends when its bracket is narrower than 0.5 percent, so the floor moves them
by no more than the bench resolves. The peaks of WAKE before and between the ramps (ramps.enablepeak
and ramps.peaka to ramps.peakc, 0.886 uV) are the same in every run.

The charge form is needed for the runs at 1e-17. In series form the ramp source stands in series
with the patch's 25.2 nF, and Newton holds the source's branch current to abstol. At 1e-17 A the
step stayed near 0.1 us while nothing moved. A lone threshold trial at 0.98 V/s took 30,000 steps
and 1,411 s of CPU to reach 0.065 s, most of them after 0.05 s, and the earlier runs at 1e-17, on
2026-12-21 and 2026-12-22, were stopped unfinished. In charge form the whole trial took 3.5 s of
CPU. This is the same cause as the cost of the co-simulation (doc/failures/timestep-gate-nodes.md).

## Ramps with 30 mismatch samples

`signoff sim corners/mismatch.toml ramps --corner slow --samples 30` and the same at fast ran on
2026-12-22, with the pad capacitance in the ramps bench. At fast every one of the 30 samples met
ramps_slow, ramps_fast and enable_quiet (0, 3 and 0 wakes). At slow 28 samples met all three rows
and 2 gave no value, because ngspice stopped with "Timestep too small" on the lead node (sample 12
at 13.10 s, during a 2 V/s ramp). The margin runs with 30 samples are in Mismatch above.
