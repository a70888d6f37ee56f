# Simulation time

ngspice runs one thread a simulation, and signoff runs the simulations of a configuration side by
side on the machine's cores.

## Threshold bench

One plain run of the threshold bench bisects 9 trials on the low range and 7 on the high range.
Each trial starts from EN low, waits 0.4 s after enable and stops at the first wake or 9 ms after
the ramp's top. The runs below were made with `signoff sim signoff/bobra.toml threshold --samples 0`
on 2026-12-21, with the core resistor at 230 um a piece, one simulation a core.

| Corner | CPU time |
|---|---|
| tt, 3.3 V, 27 C | 69 s |
| ss, 3.0 V, 0 C | 78 s |
| ff, 3.6 V, 70 C | 96 s |

About 23 s of circuit time at tt took 69 s, so ngspice simulates about 0.33 s of this circuit's time
in one CPU second, six times slower than the 2 s that the plan assumed. Most of the time goes into
Newton iterations at picoampere currents with gmin and abstol at 1e-15. The bench therefore stops
each trial as soon as it has decided.

## Whole CI run

The time of the whole CI run is printed by .ci/run as `make test took N s`. The clean-clone run of
2026-12-21 on 8 cores took 404 s for `make test`, almost all of it in `signoff run`. An earlier whole
`signoff run` on this machine used about 48 minutes of CPU time.
