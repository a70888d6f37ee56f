# Simulation time

ngspice runs one thread a simulation, and signoff runs the simulations of a configuration side by
side on the machine's cores.

## Threshold bench

One plain run of the threshold bench bisects 9 trials on the low range and 7 on the high range.
Each trial starts from EN low, waits 0.4 s after enable and stops at the first trip or 9 ms after
the ramp's top. With reltol=1e-4 a plain run at tt took 148 s of CPU time, against 74 s with the
default reltol (ngspice run directly on the deck of `signoff sim signoff/bobra.toml threshold
--corner tt --samples 0 --schematic`, 2026-12-22). Both gave the same thresholds. Most of the time
goes into Newton iterations at picoampere currents with gmin and abstol at 1e-15.

## Other benches

CPU times of single runs at tt, from `signoff sim` on 2026-12-22 with the default reltol, before it
was set to 1e-4. Each about doubles with reltol=1e-4.

| Bench | CPU time |
|---|---|
| margin | 139 s |
| impact | 143 s |
| poweron | 27 s |
| rail, at three temperatures | 27 s |
| leakage, at the fast corner | 365 s |

The leakage bench holds VF by a source. Until 2026-12-23 each state settled for 0.1 s from an
operating point that three of the armed runs reached only by ngspice's transient fallback, and with
reltol=1e-4 the four states then took 754 s of CPU time together at the fast corner. Each run now
starts from a DC operating point that gmin stepping reaches with 2,000 iterations a step, and lasts
10 ms (Leakage bench started from the transient operating point, among the design failures). Runs of
`signoff sim signoff/bobra.toml leakage --corner fast --samples 0 --at state=N` on 2026-12-23 took
59, 25, 83, 48 and 30 s of CPU for states 0 to 4, 246 s together. signoff starts the runs in the
order of the rows, the locked rows first, so leakage_vf is the first of the project's own rows in
signoff/bobra.toml.

A trial of the threshold bench at slow spends about two thirds of its CPU time in the 0.4 s from
enable to the ramp (13.9 s of 20.8 s for a 0.75 V/s trial run directly in ngspice on 2026-12-22). A
variant that started each trial from the armed operating point instead took 7 to 16 s for a low-range
trial, but 34 to 48 s for a high-range trial, and the whole bisection took 286 s against 294 s, so it
was not kept. Both gave the same thresholds.

## Co-simulation bench

The d_cosim bench runs its 1 kHz clock without a break over 1.3 s, about 1,300 periods. Runs of
`signoff sim signoff/bobra.toml cosim --corner CORNER --samples 0` on 2026-12-22 took 216, 203 and
217 s of CPU at tt, slow and fast. Two changes made that possible. The patch is modelled as its
charge source across 25.2 nF, so no source branch carries its current, and the clock reaches the
bridge through 1 kohm, not through a kit buffer. Runs of 0.1 s of the bench at tt took 113 s of CPU
with the buffer and 17 s without it, since the buffer's edges took about 200 time points a period
(doc/failures/timestep-gate-nodes.md). Those two runs used ngspice's default trtol and vntol of
100 uV, the settings then on trial, not the options of signoff/bobra.toml. The comment on the clock
in benches/cosim.sp quotes them per period.

The other benches keep the series form of the patch. With the charge source they ran two to four
times faster in single runs at slow and fast (the threshold bench in 43 to 46 s, the margin bench in
27 s, the impact bench in 21 s, each with ngspice's default trtol and vntol of 100 uV), but their trips stalled more
often, so the change was not kept there.

## Whole CI run

The CI run of the last landing, on 2026-12-22, took 5,724 s. The d_cosim run at fast ran to the
bench's limit of 60 minutes in it, which set the length of the whole run.

A clean-clone run of .ci/run on 2026-12-22, with the d_cosim bench as it is now, took 2,097 s on
8 cores, for the first few minutes beside the end of the mismatch runs. Its parts:

| Part | Time |
|---|---|
| `signoff run signoff/bobra.toml`, rows | 1,651 s |
| `signoff run signoff/bobra.toml`, the three planted faults | 384 s |
| the rest: packages, builds, unit tests and the three configurations of the drawn blocks | 62 s |

The leakage states started only about 20 minutes into the rows, since signoff starts the runs in
the order of the rows, the locked rows first, and leakage_vf then came after every other row
that starts a run. The longest of them, state 2, took about 12 minutes more. The model fault reruns
the model bench at the three corners, and the run at fast takes most of the 384 s. leakage_vf is
now the first of the project's own rows, so the leakage states start once the locked rows' runs
have started.

The next clean-clone run of .ci/run on 2026-12-22, with leakage_vf first among the project's rows
and nothing else running on the machine, took 1,709 s: 1,283 s for the rows, 366 s for the faults
and 60 s for the rest. The leakage states started about 12 minutes into the rows. Every
configuration ended with SIGNOFF PASS. That is inside the 30-minute aim by 91 s, so a slower
machine may take longer.

A clean-clone run of .ci/run on commit b1fe999 (2026-12-22), with the bench decks that take the
patch form as a parameter and nothing else running, took 1,703 s from start to end, 1,699 s of it in
`make test`: 1,259 s for the rows and 382 s for the faults of signoff/bobra.toml. Every
configuration ended with SIGNOFF PASS. The run on commit cca1512, which only adds the
print of signoff/pending at the end of `make signoff`, took 1,708 s, 1,705 s of it in `make test`
(1,286 s rows, 360 s faults), again with SIGNOFF PASS for every configuration.

## Runs with power sequencing

Three clean-clone runs of .ci/run were made on 2026-12-23, each under the shell's `time`, which
counts the CPU time of every process that the run waited for, ngspice included. Both ran on 8
cores with nothing else running for most of their length.

| Commit | Wall time | CPU time, user plus system | make test | Rows | Faults | Verdict |
|---|---|---|---|---|---|---|
| 1e0fdac | 1,795 s | 10,675 s | | 1,375 s | 362 s | SIGNOFF FAIL, the channel bench at slow stopped with "Timestep too small" at 8.1 s |
| 547e6c4 | 1,721 s | 10,063 s | 1,717 s | 1,270 s | 387 s | SIGNOFF PASS for every configuration |
| c7541c5 | 1,786 s | 10,392 s | 1,782 s | 1,311 s | 410 s | SIGNOFF PASS for every configuration, the drop row at every corner |

The first run lost its channel run at slow about 1 minute in, so its CPU time holds less of that
bench than a run that passes. The CPU time stays under 12,000 s. On a machine of 2 cores the
simulations, which are nearly all of that time, would take about 10,063 / 2 = 5,030 s, or 84
minutes, inside CI's 120 minutes but far over the 30-minute aim.

The supply drop bench runs in about 10 s of wall time a sample (`signoff sim signoff/bobra.toml
drop --corner tt,slow,fast --samples 10`, 2026-12-23). After commit 547e6c4 its row runs its 10
samples at slow and fast as well as at tt, which adds 20 such runs. The sequence bench took 2 to
3 minutes of wall time a corner in single runs beside other simulations.

## Runs with the WAKE windows

Two clean-clone runs of .ci/run were made on 2026-12-23 after the benches began to count the rises
of WAKE, with the leakage states started from a DC operating point, the planted fault wake_latched
and `make channel` before `make test`. Each ran under the shell's `time`.

| Commit | Wall time | CPU time, user plus system | make channel | make test | Rows | Faults | Verdict |
|---|---|---|---|---|---|---|---|
| 1047be8 | 2,242 s | 12,114 s | 141 s | | 1,725 s | 303 s | SIGNOFF FAIL, the model bench stopped on "Cannot read environmental variable ROOT" |
| 4ac27a8 | 2,072 s | 11,134 s | 123 s | 1,946 s | 1,343 s | 540 s | SIGNOFF OPEN for bobra, with impact_small_wake on signoff/pending, SIGNOFF PASS for the three drawn blocks |

Two or three single simulations of the step and model benches ran beside the first run for most
of its length, on a machine of 8 cores, so its times are longer than a run alone would give. The
second ran with nothing else on the machine. Its CPU time holds `make channel` too, one channel run
at tt of about 120 s, so `make test` took about 11,000 s, under the 12,000 s that a machine of
2 cores allows. There the simulations would take about 11,000 / 2 = 5,500 s, or 92 minutes, inside
CI's 120 minutes.

On 8 cores the second run took 34.5 minutes, over the 30-minute aim. Against the run on commit
c7541c5 its rows took 32 s more and its faults 130 s more, most of that the channel run of the
fault wake_latched, and `make channel` adds 123 s before `make test`. The leakage states took far
less than before (Other benches).

## Whole macro extracted

Every row now runs on the flat extraction of bobra_channel, which holds the drawn reference and
level shifter and the wiring between the blocks. Three runs of `signoff sim CONFIG channel --corner
tt --samples 0` on 2026-12-23 took this CPU time (user plus system). The first ran signoff/bobra.toml
in a copy of commit 4a15ac9, the second a copy of today's signoff/bobra.toml without its
bobra_channel entry, and the third signoff/bobra.toml itself.

| Netlists of the channel | CPU time |
|---|---|
| detector, diode array and threshold stage extracted one by one, reference and level shifter as schematics with estimated wire loads (commit 4a15ac9) | 119 s |
| all five leaves extracted one by one, with no wiring between them | 163 s |
| the flat extraction of the whole macro | 215 s |

The drawn reference and level shifter bring more devices and nodes, since the extraction carries
each finger and every dummy, and the wiring between the blocks couples their nets. The channel
bench thus takes 1.8 times its former CPU time. If every row scales alike, a whole `make test` no
longer stays under the 12,000 s of CPU time that it is held to, so measure the next clean-clone
run.

The row of the whole macro's own configuration, benches/range_toggle.sp, simulates 0.24 s. A run at
tt took 43 s of CPU time on the flat extraction (`signoff sim signoff/bobra_channel.toml
range_toggle --corner tt --samples 0`, 2026-12-23). In the later `signoff run
signoff/bobra_channel.toml -j 3` of the same day, after the level shifter's outline changed, the tt
and slow runs ended 35 and 65 s after the start and the fast run after 700 s, and the whole run took
808 s of CPU time. The cause of the long fast run is not yet known.

### Fingers merged

Magic's netlist of the whole macro holds 294 MOS devices, one for each finger and dummy. `make
extract` runs scripts/reduce_netlist.py on it. The script drops the 16 dummies whose four
terminals share one net, which carry no current and no charge, and writes each set of fingers that
share gate, body, size and the two channel nets as one device with m set to their count and the
junction areas of each side shared out over them. A finger whose extracted area is zero, which
tells the kit's model to work the area out itself, stays apart. 145 devices remain. The kit's mismatch
models divide a device's threshold spread by the square root of m, so a merged device draws the
spread of its fingers' sum, and the 3 nm width and length spreads, which m does not divide, are
small against the fingers' micrometres. The wiring
capacitances are kept as Magic wrote them. signoff/bobra.toml, and the tolerance configurations
that repeat its cells, take this netlist through the cell's extracted key.

| Run, 2026-12-23 | Magic's netlist | Merged |
|---|---|---|
| ramps bench at slow, ngspice alone on the deck to 13.2 s, with the route loads on EN, RANGE and WAKE | 131 s | 84 s |
| `signoff sim signoff/bobra.toml ramps --corner slow --samples 0`, wall time | 343 s | 223 s |
| `signoff sim signoff/bobra.toml channel --corner tt --samples 0`, CPU time | 215 s | 129 s |
| range_toggle at fast, `signoff sim signoff/bobra_channel.toml range_toggle --corner fast` for Magic's netlist and ngspice alone on the same deck for the merged one, CPU time | 719 s, 13,484 time points | 23 s, 1,731 time points |
| `signoff run signoff/bobra_channel.toml -j 3`, CPU time | 808 s | 97 s |

The first row's runs ran side by side with two other simulations, and the second row's runs beside
one to three others, on 8 cores. Both ramps runs met their rows. The channel run met function_typ,
function and channel_range_quiet, as on Magic's netlist.
Both range_toggle runs gave 0 wakes. Why Magic's netlist takes eight times the time points at fast
was not looked into. The long fast run of the section above was this one. signoff/bobra_channel.toml
now takes the merged netlist as well, and make extract reads Magic's netlist through
layout/extraction.toml, a configuration with the top cell's layout alone.

### Clean-clone run on the whole macro

One clean-clone run of .ci/run was made on commit e15cb64 on 2026-12-23, under the shell's `time`,
with nothing else running on the machine of 8 cores. Every row ran on the merged netlist of `make
extract`.

| Commit | Wall time | CPU time, user plus system | make channel | make test | Rows | Faults | Verdict |
|---|---|---|---|---|---|---|---|
| e15cb64 | 2,213 s | 10,593 s | 149 s | 2,059 s | 1,258 s | 684 s | SIGNOFF OPEN for bobra, with impact_small_wake on signoff/pending, SIGNOFF PASS for the whole macro's configuration and the five blocks' |

The CPU time holds `make channel` as well, so `make test` took about 10,450 s, under the
12,000 s that a machine of 2 cores allows, where its simulations would take about 87 minutes. On 8
cores the run took 36.9 minutes, over the 30-minute aim. The sum of the wall times of the row runs,
one thread each, was 9,187 s, of which the threshold bench's 33 runs, the plain run and 10 mismatch
samples at each corner, took 3,955 s. The five planted faults took 684 s, since three of them now
build the layouts and the extraction before their rows. The clean-clone run of 67bba36, on Magic's
netlist, took 1,795 s for its rows.

