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

The leakage bench holds VF by a source and lets each of its four states settle for 0.1 s. With
reltol=1e-4 it took 27 minutes of CPU time at the fast corner, which is the longest single run of
CI. Its bench sets minutes = 45, so that signoff's default limit of 30 minutes does not cut it off.

## Whole CI run

The clean-clone CI run of 2026-12-22 on 8 cores took about an hour, most of it in
`signoff run signoff/bobra.toml`, well over the 30-minute aim. The 33 runs of the threshold bench
and the leakage bench at the fast corner take most of it. Splitting the leakage bench into one run
per state would let its states run side by side.
