# Timestep too small at a trip

The first whole `signoff run` lost four runs to "Timestep too small": the fast impact at ff, 3.6 V,
70 C, the plain threshold run at tt, three mismatch samples at ss, and the supply bench at the
moment of enable at 70 C. The node named was xchan.xshift.wakelowb, PIE, or an ESD diode.

## Cause

Nodes such as the input of the WAKE down-shifter carry only the gate capacitance of a small core
inverter. When a trip sends a fast edge through them, Newton fails to converge even at femtosecond
steps. Which run fails depends on rounding: a 2 fF load on any of several nodes let the impact run
pass.

## Fix

Every simulation adds 10 fF from each node to ground (ngspice's cshunt, set once in
signoff/bobra.toml), a floor under the estimated wire loads that adds no leakage. With 1 fF the
three failing decks that were run again (the impact at ff, the threshold at tt and the supply bench
at 70 C) passed, but the next whole run still lost the plain threshold run and one mismatch sample at
ss, 3.0 V, 0 C on the same node. That plain run passed with 10 fF, and also with 5 fF on the
down-shifter's node alone or with longer core devices after it. Raising itl4 to 100 did not help.
When a block is drawn, its extracted capacitance comes on top of this floor.

The whole run after that lost two more runs at ss, 3.0 V, 0 C, this time on PIE at the moment of a
trip. The failing channel deck passed with vntol raised from 1 uV to 10 uV, and also with the ESD
diodes taken off PIE. Every simulation now runs with vntol=1e-5. Ten microvolts is far below the
80 mV that VF moves to trip, and abstol stays at 1e-15 A.

The next whole run lost the plain threshold run at ss, 3.0 V, 0 C on EN_HV, again at a trip. The
up-shifters' cross-coupled loads were 0.3/2 um, so EN_HV sat on a weak latch. With loads of 0.5/1 um
the same deck passed, with the low-range threshold at 0.528 V/s.

The run after that lost the impact at tt on PIE, 0.5 ms into the 1000 V/s edge. PIE was tied to the
ideal ramp source through the patch's 25.2 nF alone, so at femtosecond steps the node's admittance
had no bound. The bench patch now has 100 ohm of electrode and lead resistance in series. Its time
constant of 2.5 us shifts a 1000 V/s edge by 2.5 mV. The failing deck passed with it, with 100 ohm
and with 1 kohm.

The clean-clone CI run after that lost two mismatch samples of the threshold bench at ss, on the
lead node and on the down-shifter's output. The threshold bench now ends a trial where A has fallen
0.2 V below VDD, before the wake chain switches, instead of at WAKE, and both samples then passed.
A down-shifter built as an hv inverter and a core latch, with 1 um core devices at its output, was
tried at the same time. The CI run with it lost the ramps, channel and impact runs at the release
of a wake, where Z rises slowly through the output inverter, so it was taken out again.

With the impact kick, the bias hold and the range outputs held low in power-down, the impact bench
at ss, 3.0 V, 0 C stopped at the enable with "Timestep too small" on the ESD diode at PIE, and a
mismatch sample of the margin bench stopped the same way at a trip of a 1.67 V/s ramp. The release
of the range latch at enable stepped the pass switch gates in nanoseconds, and the segment nodes
were pushed below VSS. A 0.5/10 header in the range latch, which lets its outputs rise over about
100 ns, cleared the enable case. Every simulation also runs with reltol=1e-4 now, as the kit notes
advise for SG13G2's MOS models. It doubles the CPU time of the threshold bench (74 s to 148 s at tt)
and moved neither of its thresholds in the fourth digit.

The clean-clone CI run of 2026-12-22 lost the ramps run at ss, 3.0 V, 0 C, with "Timestep too
small" on the lead node of the bench patch at 16.63 s, during the trip of the third 2 V/s ramp.
That voided the run, so ramps_slow and enable_quiet at slow failed with ramps_fast. The same deck,
run alone, stopped at the same time. It took millisecond steps up to that point, and the step that
failed started from a point where the trip stage's output was already falling, so Newton failed
there at every step size. Raising itl4 to 100 did not help, and neither did a limit of 1 ms on the
step, which also took four times the CPU time. The deck ran through with the kit's pad clamps taken
off PIE, with the clamps moved behind the 100 ohm lead, with a copy of the clamp models without
their series resistance or without their recombination current, and with 0.2 pF from PIE to
ground. Since every one of these small changes removed the stop, none of them is a cause.

The ramps bench now carries 0.2 pF from PIE to ground, an estimate of the pad and the route that
the patch reaches the macro through. With it the ramps bench met its three rows at tt, slow and fast
(`signoff sim signoff/bobra.toml ramps --corner NAME`, 2026-12-22). The other benches do not carry it,
because each of them ran through in that CI run and the same change would move every one of their
runs again.

## The patch source

The d_cosim bench showed the same stall at every clock edge, and each 1 kHz period cost about 20 s
of CPU at tt. Runs of its deck at tt on 2026-12-22 narrowed it down, each from time 0 to 50 us
past one clock edge at 0.1 s, with the clock source tied to nothing but 1 ohm.

| Deck | Newton iterations | CPU time |
|---|---|---|
| as in the bench | 16,829 | 21.0 s |
| abstol at 1e-12 | 2,516 | 3.5 s |
| patch capacitance to ground, no source in series | 2,646 | 3.6 s |
| no channel | 760 | 0.3 s |

The ramp source stood in series with the patch's 25.2 nF, and Newton holds the branch current of
every voltage source to abstol, 1 fA. At small steps that current is 25.2 nF over the step times
the change of the lead node between iterations, so the lead node had to settle to a few
femtovolts. After every breakpoint the step fell to about 0.1 us and could not grow again for tens
of microseconds.

The same cause kept the runs of `make tolerance` with gmin and abstol at 1e-17 from finishing, so
those runs take the patch in charge form (doc/corners.md, section Tolerance check).

The d_cosim bench now models the patch by its charge source across the 25.2 nF, the usual
equivalent of a piezo patch. The source current is 25.2 nF times the slope of the open-circuit
voltage, read through a copy of the capacitance that the ramp source drives alone, so no source
branch carries the patch's current. With it, and with the clock behind 1 kohm instead of a kit
buffer, the bench runs its 1 kHz clock without a break over the whole 1.3 s sequence.

The same form was tried in the threshold, ramps, impact, margin, channel and power-on benches. Each
ran two to four times faster and met its rows at slow and fast, but the trips then stalled in other
places, on the lead node, EN_HV or the WAKE down-shifter's input. Runs of the ramps bench at slow
with 30 samples (corners/mismatch.toml, 2026-12-22) counted the runs that stopped with "Timestep too
small".

| Patch form | trtol | vntol | Solver | Samples stopped, of 30 | Run without mismatch |
|---|---|---|---|---|---|
| series | 1 | 10 uV | Sparse | 2 (doc/corners.md) | ran through |
| charge source | 1 | 10 uV | Sparse | 4 | stopped |
| charge source | 1 | 100 uV | Sparse | 2 | ran through |
| charge source | 7 | 10 uV | Sparse | 10 | stopped |
| charge source | 7 | 100 uV | Sparse | 12 | ran through |
| charge source | 1 | 100 uV | KLU | 3 | stopped |
| charge source | 7 | 100 uV | KLU | 14 | ran through |

The plain threshold run at fast also stopped with the charge source, trtol=1 and vntol of 100 uV.
Since none of these settings stopped fewer runs than the series form, and every run of the last CI
passed with it, the other benches keep the series form and the options of the last CI run. The
stall at a trip itself is not understood. It comes at femtosecond steps, where every node carries
at least 1 S of its 10 fF floor, so no plain linear cause accounts for it.

## Stalls at a trip over mismatch samples

`make mismatch` of 2026-12-22 lost 5 of its 220 sample runs to "Timestep too small" at a trip
(doc/corners.md, section Mismatch). Sample 23 of the range ratio run at tt stopped in the third
trial of the high range, at 9.90611 V/s. That trial, run alone from the sample's deck, stops at the
same time (0.459124 s) every time, in a few seconds of CPU, so it serves as a test case.

The threshold bench went on after that trial and counted it as no wake, so the high-range threshold
it printed, 9.93 V/s, was wrong. signoff voided the run for the ngspice error, so no figure of it was
used. A trial that ends before both its stop time and the trip now ends the bench with an error.

The step before the stall was 2.8 ms. A, the trip stage's output, was at 3.105 V and falling, and B,
the first inverter's output, was still at 2 mV. The next step was cut down to 1.25e-14 s without
one success. itl4 at 4 and at 100 gave the same 4,873 Newton iterations as the default, so the
iteration limit is not what turned the steps away. Each of these changes, one at a time, let the
trial through: reltol 1e-3, abstol 1e-12, vntol 1e-4, gmin 1e-12, trapezoidal integration, no
node floor, trtol 7, chgtol 1e-16, 0.2 pF on PIE, the KLU solver, and the patch in charge form.

The pivot floor pivtol also let it through. With pivtol at 1e-14, 1e-15, 1e-17 and 1e-20 the runs
took the same 12,612 Newton iterations and 501 rejected steps, and each left the default run
(pivtol 1e-13) at the same step of the enable edge, 1 ms in. So the default runs turned away
pivots between 1e-14 and 1e-13, though gmin is 1e-15 and pivots that small can be real in a
circuit of picoampere currents. With pivtol at 1e-17 the
whole deck of sample 23 ran through, with the stalled trial now a wake and the high-range threshold
at 9.46 V/s (range ratio 9.84), and so did margin samples 8 and 14 at slow, which had stalled.

`make -j 4 SIM_CORES=2 mismatch`, run on 2026-12-22 with pivtol=1e-17 added to the [spice]
options of every configuration (an edit that was not kept) and stopped after about 40 minutes, did
not stall less. These are the sample runs that had ended by then:

| Run | Ran through | Stopped |
|---|---|---|
| range ratio at tt | 28 | 0 |
| ramps at fast | 20 | 0 |
| margin at fast | 30 | 0 |
| ramps at slow | 22 | 2 (samples 21 and 24) |
| margin at slow | 11 | 2 (samples 2 and 7) |

Margin sample 2 at slow stopped at 15.4297 s, during the trip of a 1.67 V/s ramp, with A at 2.76 V
and falling and B at 0.1 mV, the same point of the trip as sample 23. ngspice named the kit's ESD
diode at PIE this time. Since the pivot floor moved the stalls to other samples and did not make
them fewer, the options stay as CI ran them. The stall is not understood. In both cases looked at
it comes where B is about to switch after a step of milliseconds, and every small change of options
or circuit moves which run stops. It stands on signoff/pending as mismatch_stalled_samples.

## Stalled samples after the hysteresis change

After the replica kick capacitor went onto VR and the hysteresis leg got its switch at the source,
the stalled sample runs of the record above were run again on 2026-12-23, one at a time. Each deck
was built as signoff builds a sample's deck: the deck of `signoff sim signoff/bobra.toml threshold
rail impact margin poweron --corner tt,slow,fast --samples 0` at the same corner, with the kit's
mismatch libraries of that corner and `.option seed=N`. A deck built so for sample 9 of the supply
drop bench at slow stopped at the same time as signoff's own run of that sample. Each ran as
`ngspice -b run.sp` in its own folder.

The threshold stage now has more devices, so for a given seed the mismatch of the stage's devices
is not that of the record. The blocks that the channel places before it, the level shifter, the
reference, both detectors and both diode arrays, draw as before.

| Run | Sample | Outcome | Figures | CPU time |
|---|---|---|---|---|
| range ratio at tt | 23 | ran through | 0.961 and 9.65 V/s, ratio 10.04 | 165 s |
| margin at slow | 2 | ran through | 0, 3, 0 and 3 wakes | 252 s |
| margin at slow | 7 | ran through | 0, 3, 0 and 3 wakes | 208 s |
| margin at slow | 8 | ran through | 0, 3, 0 and 3 wakes | 229 s |
| margin at slow | 14 | stopped at 13.5261 s, "Timestep too small" on the lead node | none | 55 s |
| ramps at slow | 21 | ran through | 0, 0 and 3 wakes | 118 s |
| ramps at slow | 24 | ran through | 0, 0 and 3 wakes | 174 s |
| ramps at slow | 12 | ran through | 0, 0 and 3 wakes | 130 s |

Margin sample 14 stopped 88 ms into the second 1.67 V/s ramp, at its trip, as before. The record
of the mismatch runs names only one of the two ramps samples at slow that stopped, sample 12, so
the other was not run. The first try of sample 23, on the first layout of the change, woke at
enable (Wake at enable through the hysteresis switch's gate line), and its figures above come from
the final layout.

In the record, margin samples 8 and 14 stopped at 11.65 and 11.62 s. The first 1.67 V/s ramp of the
margin bench starts at 11.53 s, so those stops too came at the trip of a 1.67 V/s ramp, not in a
0.6 V/s ramp.

Seven of the eight runs went through, and one still stops at a trip. The change moved the stops as
every other small change has, and the stall stays open as mismatch_stalled_samples.

## Stalls on the whole extracted macro

The clean-clone CI run of 67bba36, the first with every row on the flat extraction of the whole
macro, lost two runs at ss, 3.0 V, 0 C. The ramps run stopped at 13.1071 s, during the trip of the
first 2 V/s ramp, on the node EN. The model bench's run of the blocks stopped at 0.178 s, during
the 0.2 V/s ramp through the trip, on a joint of two rhigh pieces of the extracted reference. Both
stopped the same way when run alone (`signoff sim signoff/bobra.toml ramps --corner slow` and
`signoff sim signoff/bobra.toml model --corner slow`, 2026-12-23).

In a copy of the ramps deck at slow, run to 13.2 s, A had fallen to 2.69 V and WAKE_HV had not yet
moved. itl4 at 100 did not help, and neither did the patch in charge form, which then stopped on
the ESD diode at PIE. These changes, one at a time, let it through: EN from an ideal source in
place of the kit inverter, reltol at 1e-3, and 20 fF on each of EN, RANGE and WAKE. In a copy of
the blocks deck at slow, these let it through: the reference as its schematic, reltol at 1e-3,
abstol at 1e-14, vntol at 1 uV, a stop time of 0.2 s in place of 1.241 s, and wire loads of 25 to
157 fF on the lines between the blocks in place of the former estimates of 10 to 40 fF. As before,
every small change moved the stop, so none of these is a cause.

The two benches now carry loads that the drawn macro gives reason for.

| Bench | Change | Why |
|---|---|---|
| ramps | 20 fF on each of EN, RANGE and WAKE | the routes from the host's logic to the macro's logic pins, about 100 um each |
| model, run of the blocks | IPA 64 fF, IS 25 fF, EN_HV 98 fF, ENB_HV 157 fF, WAKE_HV 47 fF, RANGE_HV 63 fF, RANGEB_HV 90 fF, ABSENT 28 fF | each line's capacitance in the flat extraction of bobra_channel less that in the drawn blocks' own extractions, the top cell's routes that the bench, which places the blocks one by one, lacks |

With them the ramps bench at slow met its three rows (0 wakes at enable, 0 slow wakes, 3 fast
wakes) and the model bench at slow gave a model threshold of 0.774 V/s and an agreement of 2.84
percent (`signoff sim signoff/bobra.toml ramps --corner slow` and `signoff sim signoff/bobra.toml
model --corner slow`, 2026-12-23, on the flat extraction before `make extract` merged its fingers).
The ramps run at slow also met its rows on the merged netlist.
