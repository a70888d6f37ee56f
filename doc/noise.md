# Noise of VF against VR

The threshold stage compares VF with VR and trips when VF rises above VR by its trip offset, which
the stage's own row holds to 70 to 150 mV. At rest both nodes hang from the same number of
subthreshold pMOS diodes and nMOS sinks, each with about 5.7 pF on it, so the noise of VF - VR
is set by the shot and flicker noise of a few picoampere devices on a few picofarads. This page
gives that noise at rest on both ranges and sets it against the trip offset.

The figures are an estimate from ngspice's small-signal `.noise` analysis around the armed
operating point. ngspice has no noise sources in transient and no periodic noise analysis, so the
stage's decision in the presence of noise is not simulated.

## Running it

    make noise

The target runs benches/noise.sp at tt, slow and fast, each in build/noise/CORNER, and then
scripts/noise_summary.py, which prints the tables below and writes them to build/noise/summary.md.
The three runs take under a minute together.

For each corner, make writes a header of the kit's corner libraries, the [spice] options of
signoff/bobra.toml (gmin and abstol at 1e-15), the temperature and the supplies, with the same lines
as signoff writes for its runs, and a .spiceinit that loads the kit's OSDI models. The deck selects
Sparse 1.3, because KLU breaks `.noise`.

The deck sets the channel armed at rest with the bench patch (25.2 nF behind 100 ohm, 100 Gohm of
leakage and the kit's pad clamps), EN high and RANGE from kit inverters on VDDL, and WAKE loaded by a
kit inverter. It runs the low range, then the high range. Before each noise run it prints the
operating point and stops unless EN_HV and the range selects are at the rails, VF and VR sit
100 to 600 mV below VDD within 5 mV of each other, one cell's sink carries 1 to 20 pA, the junction
areas are set and the stage's output A is high. The output is v(xchan.vf, xchan.vr), the input is
the ramp source, and the sweep runs from 10 uHz to 1 MHz at 20 points a decade.

The script integrates the square of the density over the band, each step as a power law, and
fails unless the result is within 1 percent of ngspice's own onoise_total. The two agree within
0.003 percent at every corner and range.

Every block is simulated from its schematic. In the runs on this page the reference and the level
shifter carried the estimated wire loads that the channel's schematic held before the whole macro
was drawn, and the detector, the diode array and the threshold stage carry none of their
extracted capacitance.

## Operating point

| Corner | VDD - VF (mV) | Sink current of one cell (pA) | Supply current (nA) |
|---|---|---|---|
| tt, 3.3 V, 27 C | 291 | 5.26 | 41.5 |
| slow, ss, 3.0 V, 0 C | 401 | 4.45 | 34.3 |
| fast, ff, 3.6 V, 70 C | 140 | 6.35 | 53.7 |

VF - VR at rest is within 0.25 mV of zero at every corner and range. The rest value moved by
0.2 mV at tt when gmin and abstol were lowered to 1e-17, so it is not a reliable offset figure at
these currents.

## Results

`make noise` made these figures on 2026-12-22.

| Corner | Range | RMS, 10 uHz to 1 MHz (mV) | RMS, 1 mHz to 1 MHz (mV) | 70 mV over the first RMS |
|---|---|---|---|---|
| tt | low | 0.127 | 0.0905 | 550 |
| tt | high | 0.0619 | 0.0551 | 1131 |
| slow | low | 0.124 | 0.0873 | 562 |
| slow | high | 0.0584 | 0.0512 | 1199 |
| fast | low | 0.132 | 0.0954 | 530 |
| fast | high | 0.0673 | 0.0607 | 1040 |

Density of VF - VR in uV/sqrt(Hz):

| Corner | Range | 1 mHz | 1 Hz | 100 Hz | 10 kHz |
|---|---|---|---|---|---|
| tt | low | 1100 | 28.4 | 0.749 | 0.0093 |
| tt | high | 348 | 9.29 | 2.20 | 0.024 |
| slow | low | 1090 | 27.7 | 0.633 | 0.0080 |
| slow | high | 345 | 9.19 | 1.89 | 0.020 |
| fast | low | 1120 | 29.4 | 0.928 | 0.011 |
| fast | high | 356 | 9.59 | 2.62 | 0.029 |

The largest noise is 0.132 mV rms, at fast on the low range. The lower end of the trip offset,
70 mV, is 530 times that, and the upper end about 1100 times. Noise cannot trip the stage from rest.

## Reading the figures

At tt the node conductance is 130 pS on the low range and 1.3 nS on the high range, against
5.7 pF, so the node corner lies near 3.6 Hz and 36 Hz. These come from a one-off AC run at tt,
with a test current into VF, which is not part of the make target. Above the corner the density
falls as 1/f. Below it the flicker noise of the diodes dominates, and the density rises about as
f^-0.57, so the rms grows as you extend the band downward. On the low range at tt it is 50 uV
above 1 Hz, 90 uV above 1 mHz and 127 uV above 10 uHz.

The channel noise of the diode and the sink on each node gives 41 uV on VF - VR at tt on the low
range. The hand figure for a node fed by a diode and a sink in weak inversion is sqrt(n kT / C) on
each node, or 43 uV on VF - VR for n = 1.3 and 5.7 pF.

On the low range the flicker noise of the one diode on VF and of its replica on VR gives 82 uV each
at tt, most of the total. On the high range ten diodes share the node, and each gives 8.4 uV. The
noise of the reference reaches the sinks of both arrays alike, so it cancels in VF - VR.

For a ramp slow enough that VF follows it, an error of d in VF - VR moves the diode current at the
trip by a factor exp(d / n UT). The threshold goes as (1 - 1/K), so 0.13 mV moves it by about
0.04 percent. This is a hand estimate, not a simulation.

## Checks of the kit

A one-off deck, outside the project, checked that the kit's devices make noise in this ngspice at
tt and 27 C. One rhigh resistor of 0.5 by 220 um (713 kohm) gave 108.7 nV/sqrt(Hz), and
sqrt(4kTR) is 108.7 nV/sqrt(Hz). A diode-connected 2/20 sg13_hv_nmos on 5 pA gave 1.29 fA/sqrt(Hz)
of input noise at mid band, against sqrt(2qI) of 1.27 fA/sqrt(Hz).

A second one-off run at tt with gmin and abstol at 1e-17 gave 127.3 and 61.9 uV, the same as with
1e-15.

In ngspice's integrated noise, the sum that it lists for each OSDI device does not match the sum of
that device's own generators, while the total does. The script ranks generators only.

## What was not done

- No noise in transient and no periodic noise analysis, since ngspice has neither. No run shows the
  stage deciding in the presence of noise.
- Only the armed rest was analysed, not VF during a ramp or near the trip, where the diode carries
  about a tenth of its rest current and the node's conductance falls with it.
- The drawn blocks were simulated from their schematics, without their extracted capacitance. More
  capacitance on VF and VR would lower the noise above the corner, and would leave the flicker
  noise below it unchanged.
- No mismatch was drawn. The two arrays are identical here, so the noise of the reference and of
  the sink mirror input cancels exactly in VF - VR, and in silicon it will only partly cancel.
- The supplies are ideal, so no noise of VDD or VDDL is included. The patch adds only the noise of
  its 100 ohm and 100 Gohm.
- The flicker noise below about 1 mHz is the kit's model taken beyond any measurement known here.
- Only the three locked corners were run, not the crossings.
