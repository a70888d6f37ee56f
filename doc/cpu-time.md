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

The leakage bench holds VF by a source and lets each state settle for 0.1 s. With reltol=1e-4 a state
takes 2 to 15 minutes of CPU time at the fast corner, so each state is a run of its own and the four
run side by side (doc/failures/leakage-bench-time.md). Runs of `signoff sim signoff/bobra.toml leakage
--corner fast --at state=N` on 2026-12-22, on a machine shared with other simulations, took 17, 11,
18 and 7 minutes of wall time for states 0 to 3. The leakage bench is listed first in
signoff/bobra.toml, so that these long runs start first.

A trial of the threshold bench at slow spends about two thirds of its CPU time in the 0.4 s from
enable to the ramp (13.9 s of 20.8 s for a 0.75 V/s trial run directly in ngspice on 2026-12-22). A
variant that started each trial from the armed operating point instead took 7 to 16 s for a low-range
trial, but 34 to 48 s for a high-range trial, and the whole bisection took 286 s against 294 s, so it
was not kept. Both gave the same thresholds.

## Whole CI run

The clean-clone CI run of 2026-12-22 on 8 cores took about an hour, most of it in
`signoff run signoff/bobra.toml`, well over the 30-minute aim. The 33 runs of the threshold bench
take most of it.
