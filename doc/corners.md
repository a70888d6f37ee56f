# Corners, crossings and mismatch

CI judges every row at the three locked corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, passives
wcs) and fast (ff, 3.6 V, 70 C, passives bcs). The runs on this page are longer and are not part
of CI. Each names its make target and date. All of them ran on the netlists of 2026-12-22, with the
detector, diode array and threshold stage extracted from their layouts and the reference and level
shifter as schematics. signoff prints "on the schematic" for such runs, because two blocks of the
channel are not drawn.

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

## Mismatch

`make mismatch` runs the range ratio with 100 samples at tt, and the ramps and margin benches with
30 samples each at slow and at fast. It has not been completed on the drawn core. The 100-sample run
(`signoff sim signoff/bobra.toml threshold --corner tt --samples 100`, started on 2026-12-22 before
the WAKE down-shifter got longer devices, which the threshold bench does not reach because its
trials end at the stage output A) was stopped after 67 samples had finished, to leave the
machine to the CI run. The figures below are taken from the logs of those 67 samples, read one
by one, not from signoff's table, which is written only at the end of the run. The 30-sample runs
of the ramps and margin benches were not started for lack of time.

| Figure, 67 samples at tt | Mean | Sigma | Least | Greatest | Limit | Samples outside |
|---|---|---|---|---|---|---|
| Range ratio | 9.863 | 0.430 | 8.94 | 11.06 | 8 to 12 | none |
| Low-range threshold (V/s) | 0.980 | 0.049 | 0.874 | 1.075 | 0.7 to 1.3 | none |

The sigma of the range ratio is 4.4 percent of its mean, so 8.0 lies
4.3 sigma below the mean. The 10 samples of each corner in the CI run give
the range ratio from 9.16 to 10.48 at tt, 9.02 to 10.53 at slow and 9.33 to 10.38 at fast, and the
low-range threshold from 0.675 V/s at slow to 1.494 V/s at fast, inside the 0.6 and 1.67 V/s ramps
of the margin rows.

## Tolerance check

`make tolerance` runs the threshold and ramps benches at tt three times: plainly, with gmin and
abstol at 1e-17 (corners/tolerance_gmin.toml) and without the 10 fF node floor
(corners/tolerance_cshunt.toml). It has not been completed on the drawn core.

| Run | Netlists | Result |
|---|---|---|
| ramps at tt, without the node floor, against a plain run | 2026-12-21, detector drawn, default reltol | every figure within 0.03 percent |
| ramps at tt, gmin and abstol at 1e-17 | 2026-12-21, detector drawn, default reltol | ngspice had not finished after signoff's 30 minutes, so no figure |
| all six runs | 2026-12-22, drawn core, reltol=1e-4 | started at the lowest priority beside the CI run, and every run hit the 30-minute limit for lack of CPU, so no figure |

So the check stands open on signoff/pending. The run with gmin at 1e-17 needs a longer limit than
signoff's default, and the threshold bench has not been run without the node floor at all.

## Ramps with 30 mismatch samples

`signoff sim corners/mismatch.toml ramps --corner slow --samples 30` and the same at fast ran on
2026-12-22, with the pad capacitance in the ramps bench. At fast every one of the 30 samples met
ramps_slow, ramps_fast and enable_quiet (0, 3 and 0 wakes). At slow 28 samples met all three rows
and 2 gave no value, because ngspice stopped with "Timestep too small" on the lead node (sample 12
at 13.10 s, during a 2 V/s ramp). The margin benches with 30 samples were not run.
