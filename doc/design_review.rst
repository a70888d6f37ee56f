BOBRA design review
===================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand from the kit's model files and ran no simulation. A second review of the plan added
two cases, and the changes that answer them were reviewed again by a reviewer who had no part in
them. The first cut was then run at the corners and crossings, and its faults, together with their
fixes, were reviewed by one more reviewer who had no part in them, after the fixes were designed.
The tables keep each failing case, the fix or the reason for none, and the test or run that covers
it. Rows named in the last column are rows of ``signoff/bobra.toml``, run by ``signoff run`` in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down at tt, 3.3 V. VF is parked at VSS while RANGE still selects a segment, so a
       diode sees VSG = 3.3 V and draws microamperes against the 10 nA row.
     - high
     - One pMOS header feeds every diode source and opens while EN is low. VF stays parked at VSS.
     - supply bench on both RANGE settings (powerdown_current, powerdown_hot), and the planted
       fault header_always_on, which must fail powerdown_current
   * - 2
     - The sink gate settles with tau = C nUT / IPA. With IPA near Iu it takes 4 to 27 ms at the
       slow corner, so the sinks are weak at 2 ms and a 0.5 V/s ramp wakes.
     - high
     - IPA is about 0.8 nA a array into a mirror input of 200 unit W/L at L = 5 um. armed_ms is the
       later of the core current and the sink gate reaching their final values.
     - startup bench (startup_time). Schematic, CI run of 2026-12-21: 0.49 ms at tt, 0.93 ms at
       slow, 0.13 ms at fast
   * - 3
     - The threshold equation overstated S_th by 7 percent, leaving 7.6 percent to the 0.5 V/s row
       at the slow corner.
     - medium
     - S_th = (1 - 1/K) Ib / Cc. The reference resistor was set so that the 0.5 V/s ramps at the
       slow corner and the 2 V/s ramps at the fast corner keep equal margins, about 6 percent. The
       typical threshold then lands at 0.865 V/s.
     - threshold bench (threshold_low, threshold_spread), ramps and channel benches at every corner
   * - 4
     - A 1 Gohm piezo leakage lowers every slope by 0.055 V/s and pulls the ratio to 9.2 to 9.7.
     - medium
     - The bench piezo leaks 100 Gohm.
     - every bench, through its piezo model
   * - 5
     - A 20 um2 sink leaves the range ratio under 4 sigma from 8.0 at the slow corner.
     - medium
     - Sink units of 2/20 um (40 um2), bisection to 0.5 percent, leakage onto VF kept to femtoamperes.
     - threshold bench with 10 mismatch samples at each corner (range_ratio), and the 100-sample run
       at tt of ``make mismatch``
   * - 6
     - A single 58 um cap_cmim cannot be drawn. The generator clamps it to 30 um and Cc comes out
       1.35 pF.
     - low
     - Cc is four units of 28.9 x 28.9 um, VF on the top plates.
     - LVS of the drawn detector and its own configuration, whose row holds Cc between 4.4 and
       5.7 pF at every corner
   * - 7
     - Off-state leakage onto VF at ff and 70 C was not known.
     - open
     - The park switch is 0.3/20 um (about 25 fA at ff, 70 C). A segment that is not selected keeps
       its cells alive on its own node, so its pass switch sees almost no drain bias.
     - leakage bench at the fast corner (leakage_vf)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - A 1000 V/s impact that returns as fast holds VF above the trip level for about 2 ms. A stage
       with 20 pA of load cannot trip in time, and a 2 ms WAKE covers only two 1 kHz samples.
     - high
     - The trip pair carries 144 diode units, so the stage load is near 60 pA at tt, and a wake
       stretcher holds WAKE for about 10 ms after VF falls.
     - impact bench on both ranges (impact_fast, impact_wake_width). Schematic, 2026-12-21: the
       shortest WAKE is 10.6 ms, at fast. In a slow-corner run before the CI run, WAKE rose 2.0 ms
       after the impact started, so the trip has little margin there. The 0.1 ms trip delay that
       the review proposed is not met.
   * - 9
     - VDD falls 0.2 V in 10 ms with the patch still. VF is held by Cc, so VDD - VF shrinks as if
       the input rose at 20 V/s, and the stage trips.
     - high
     - A replica node VR with its own detector and diode array on VSS. The stage compares VF with VR,
       so a move of VDD common to both never trips it.
     - rail bench, a fall and a rise on each range (rail_fall_quiet, rail_rise_quiet)
   * - 10
     - At ff, 3.6 V, 70 C, VDD - VF at rest is only 0.155 V. The 0.2 V fall collapses both the VF
       and the VR currents, the load mirror on A lags behind the replica, and the stage tripped.
     - high
     - A pull-up of about 9 pA on A from the bias holds the stage idle while the replica current
       is gone, so only a live replica can trip it.
     - rail bench at the fast corner. Found in simulation, not by a reviewer.

Review of the changes
---------------------

The changed plan (replica path, ratio stage, stretcher, segment pass switches) was reviewed by a
reviewer who had no part in it and got only the requirements and the plan. The reviewer built a
schematic model of the plan's sizes in ngspice, with sizes of their own where the plan gave none,
and worked the cases below. The design has moved since: the trip pair is 144 units, not 96, and a
replica floor of about 9 pA sits on A.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Impacts much faster than 1000 V/s. A falls only at the load current, so the stage trips
       within the time that VF stays above VR only up to about 5000 V/s at tt and 2000 V/s at ss
       in the reviewer's model.
     - high
     - Not fixed yet. The reviewer proposes a cascode on the trip device, so that A carries less
       capacitance, and a regenerative first stage.
     - not covered. An impact sweep up to 10^4 V/s at the slow corner is on the pending list.
   * - 12
     - A 0.2 V fall of VDD in 10 ms at ff and 27 C, 3.3 V or 3.6 V, on the low range. Gate-induced
       drain leakage of the replica device, whose drain sits near 0.25 V, adds 0.13 to 0.42 nA to
       the replica current that does not collapse with the fall, so the load on A stays above the
       trip current.
     - high
     - Not fixed yet. The reviewer proposes matched cascodes on both devices of the trip pair, so
       that both drains sit near VDD.
     - the rail bench passes at the locked fast corner (ff, 3.6 V, 70 C). The crossings at ff and
       27 C or 0 C are not run yet, and are on the pending list.

Cases that the reviewer worked and found sound: a 1000 V/s impact wakes at tt and at ss; a 0.2 V fall
at tt and 27, 50 or 70 C gives no wake, with VF - VR inside 1 mV; idle nodes hold against leakage at
ff, 70 C, 3.6 V; enable stays quiet at ff, 70 C; a RANGE change moves VF and VR alike by about
1.4 mV; the stretch is at least 4.6 ms at ff, 70 C, 3.0 V; replica diode mismatch adds about
1.7 percent to the low-range threshold.

Review of the first cut
-----------------------

The first cut was reviewed against the locked corners and the crossings of the specification's
ranges. The cases below were found in simulation of the first cut, and each fix was made and
checked with single benches at single corners before the layouts were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The low-range threshold sat at 0.526 V/s at slow and 1.869 V/s at fast, 5 and 7 percent from
       the test ramps. At tt it rose from 0.734 V/s at 0 C to 1.133 V/s at 70 C, because the
       discharge current was PTAT over rhigh.
     - high
     - A CTAT core (VGS over rhigh) in the reference supplies three quarters of IPA. The threshold
       holds within about 2 percent over 0 to 70 C at tt (1.8 percent in the crossing runs, 2.1 percent
       in the datasheet's run over temperature) and is centred between the corners.
     - threshold bench (threshold_low, threshold_spread), the margin bench at every corner
       (margin_low_slow, margin_low_fast, margin_high_slow, margin_high_fast), the crossing runs
   * - 14
     - Impacts of 1e4 and 1e5 V/s that return as fast were missed at every corner on both ranges.
     - high
     - An impact kick: VF is coupled into a diode on KICK and mirrored 5:1 onto A.
     - impact bench, six impacts from 1e3 to 1e5 V/s on both ranges (impact_fast,
       impact_wake_width)
   * - 15
     - A 0.2 V fall of VDD at ff and 27 C or 0 C (finding 12).
     - high
     - None was needed on this design. The rail bench at the fast corner at 0 and 27 C gave no wake
       on the schematic before the drawn blocks came in. The cascodes of finding 12 were not built.
     - rail bench at every corner at 0, 27 and 70 C (rail_fall_quiet, rail_rise_quiet)
   * - 16
     - The range ratio was 8.27 with ff transistors and wcs passives and 9.24 at the fast corner.
     - medium
     - The pass switches that are off leaked into their segments near the trip. They are 0.3/10 um
       now.
     - threshold bench with 10 samples at every corner (range_ratio), the crossing runs
   * - 17
     - VDD rising in 1 ms with EN high, or a dip of VDD to 1.5 V for 1 ms while armed, woke the
       host for about 14 ms.
     - high
     - The stretch capacitor is a gate to VDD, a bias hold clamps the starved inverters until the
       bias runs, and A and Z have gate capacitors to VDD.
     - power-on bench (poweron_quiet, poweron_wake)
   * - 18
     - In power-down, with VF parked at VSS, the pass switches held off with their gates at VDD
       leaked 2.6 pA each at ff, 70 C by gate-induced drain leakage, far above 1 percent of a cell.
     - medium
     - The level shifter pulls RANGE_HV and RANGEB_HV low in power-down, and the 4-cell segment,
       which no range selects, has no switch.
     - leakage bench at the fast corner (leakage_vf)

Review of the new changes
-------------------------

The changes of findings 13, 14, 17 and 18 were reviewed by a reviewer who had no part in them. The
review came after the changes were designed, not before, and the reviewer got the requirements,
the plan and the netlists. The reviewer ran single benches at single corners on the netlists with
the detector, diode array and threshold stage extracted from their first layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Power-on with EN high. START is charged only while EN is low, so the reference got no kick,
       and the CTAT core came up 368 ms after VDD at slow. The flag that held X and Z idle fought
       1/1 pull-downs driven by floating nodes and lost. The host woke at slow, tt and fast.
     - high
     - Each core has its own start node on a gate capacitor to VDD, discharged only by its own
       core. The flag was replaced by a bias hold that clamps B and Y low and pulls X and Z up, so no
       device fights another.
     - power-on bench at every corner (poweron_quiet, poweron_wake), start-up bench
   * - 20
     - After a dip of VDD the flag rode up with the supply and held nothing, and the host woke at tt
       and fast.
     - high
     - The bias hold sits on a gate capacitor to VDD, so the supply's return lifts it.
     - power-on bench, which dips VDD to 1.5 V with 100 us edges
   * - 21
     - With ideal enable edges at ss, 3.0 V, 0 C the beta multiplier discharged START before the
       CTAT core ran, and the CTAT core stayed at zero for 10 to 20 ms.
     - medium
     - The CTAT core has its own start node, discharged by its own CY.
     - start-up bench, which settles both core currents (startup_time)
   * - 22
     - Every fall of VF left KICK near -0.25 V for seconds at slow, so a later impact got less kick.
     - low
     - An nMOS with gate and drain on VSS brings KICK back to VSS within milliseconds.
     - impact bench, whose six impacts follow each other 0.3 s apart
   * - 23
     - A comment in the level shifter said that every pass switch is on in power-down. With gate,
       VF and segment all at VSS they are off.
     - low
     - Comment corrected.
     - reading
   * - 24
     - A scratch power-on deck stopped with timestep too small at the slow corner, at a trip.
     - low
     - None in the circuit. The release of the range latch at enable was slowed after the same
       error appeared at enable in the impact bench at slow.
     - every bench at every corner in CI

Cases that the reviewer worked and found sound: start-up from EN with the kick present at slow and
at 3.0 V, 70 C; enable on each range at slow and fast; a 1e5 V/s impact followed 20 ms later by a
2 V/s ramp, which still wakes, 9 to 14 ms later than a lone ramp; a RANGE change while armed, which
moves VF by 4 to 9 mV; a ramp near the threshold at fast; the kick's leakage onto A, 2.4 pA at ff,
3.6 V, 70 C against a load near 100 pA; the supply dependence of the CTAT core, 0.15 percent
between 3.0 and 3.6 V at ff.

Review of the landed macro
--------------------------

The landed macro was read as a chip team reads a block before tape-out, by a reviewer who had no
part in it, with one short simulation, and the plan for the work after the specification was read
against the specification by a second reviewer. The first four cases below were answered in the
circuit, the fifth by a planted fault and a row. The findings on benches that cannot see their
failure and on figures taken from one run are answered in the next section. Those on the keep-out
of the drawn top cell, on the power grid of an integration run and on the trim are not answered
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - VDD rises in 1 ms with VDDL at 0 V, as it does when the 1.2 V rail comes from a regulator on
       the 3.3 V rail. Both pull-downs of the EN up-shifter are off, EN_HV comes up high, ENB_HV
       floats near 0.7 V, the reference never starts, and VDD draws 8,235 nA at tt and 803 nA at
       slow against the 10 nA power-down row.
     - high
     - A VDDL-absent sense ABSENT in the level shifter sits on a pMOS gate to VDD, so it comes up
       with VDD, and a keeper from its own inverter holds it. An hv nMOS with its gate on VDDL
       clears it once VDDL is up, and a 30 pA pull-up from the reference sets it when VDDL falls
       while armed. Through FORCE it pulls EN_HV low, and a series switch keeps ENB_HV from being
       pulled low, so no device fights another.
     - sequence bench at every corner (sequence_absent_current, sequence_return_quiet,
       sequence_ramp, sequence_dropout_quiet, sequence_dropout_ramp), and the crossing
       slow_high_supply (ss, 3.6 V, 0 C, VDDL 1.08 V) outside CI
   * - 26
     - VDDL rises while VDD is up. WAKELOWB starts at 0 V and only the thick-oxide pMOS of the
       down-shifter lifts it, so the core inverter drives WAKE up, to 0.33 V at slow.
     - medium
     - WAKELOWB sits on an 8/8 thick-oxide pMOS with its gate on VDDL, which couples the rise of
       VDDL into it. WAKE then stays within 5 mV of VSS.
     - sequence bench at every corner, the peak of WAKE while VDDL rises in 1 ms after VDD alone
       and after a 20 ms loss (sequence_wake_peak)
   * - 27
     - The 0.2 pF kick capacitor loaded VF alone, so the supply-fall immunity, which rests on VF
       matching VR, had an asymmetry built in, and the rail rows fell only 0.2 V without mismatch.
     - medium
     - VR has the same capacitor into a replica of the kick node, with a copy of the kick diode
       and restore device and the gate of a dummy pull device, none of which acts on the stage.
       In the threshold stage's extraction the wiring of VF and VR now differs by 1.5 fF.
     - supply drop bench, a fall from 3.6 to 3.0 V in 10 ms on each range with 10 mismatch
       samples at every corner (rail_drop_quiet)
   * - 28
     - The hysteresis leg closed its pass switch onto RMIRROR while the clamp on its gate was still
       on, which shorted RMIRROR to VSS for a moment, and the gate then floated through the whole
       stretch.
     - low
     - The leg's gate is tied to RMIRROR and its source goes to VSS through a switch driven by B,
       so no gate is switched and none floats. The leg is on from the trip until VF falls back by
       the hysteresis.
     - the trip offset row of the threshold stage's own configuration, the threshold, impact and
       margin benches at every corner, and reruns of the stalled mismatch samples
       (mismatch_stalled_samples on the pending list)
   * - 29
     - No planted circuit fault moved a figure of the model. The fault model_range_inverted edits
       the model, and the agreement row cannot see a slip in a block, because the model takes its
       parameters from the same blocks.
     - high
     - A row holds the model's own low-range threshold at tt to the specification's 0.7 to
       1.3 V/s, and the planted fault reference_output_length draws the CTAT output unit of IPA
       4 um long instead of 8 um. In a patched copy at tt the model's threshold rose to 1.706 V/s
       while it still agreed with the transistors within 0.4 percent.
     - model bench at tt (model_low) with the fault reference_output_length

Benches that see their failures
-------------------------------

The same review found that the benches could not see some of the failures they name. In a copy of
the macro whose stage held WAKE high from the first waking ramp on, the ramps bench at tt scored 0
slow and 3 fast wakes and passed every row. The rows below answer it, and the last one the smaller
point on the smallest step that wakes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The enable window of the ramps bench started at 2 ms while EN rose at 1 ms, and the
       threshold bench had the same gap, so a wake in the first millisecond after enable was never
       seen. A threshold trial that tripped before its ramp would also have stopped there and read
       as a wake of the ramp.
     - high
     - Every bench starts its first window at the EN edge. A threshold trial that trips or wakes
       before its ramp ends the bench with an error.
     - ramps bench (enable_quiet) and threshold bench at every corner
   * - 31
     - Windows were scored by the maximum of WAKE, so a WAKE that rose on the first 2 V/s ramp
       and never fell scored 3 fast wakes.
     - high
     - One include, benches/wake_windows.inc, counts the rises of WAKE in each window and reads
       WAKE at the window's end. A quiet window counts each rise and a WAKE still high at its end,
       and a window that must wake counts only one rise with WAKE low again. The ramps, channel,
       impact, rail, drop, poweron, margin, threshold and step benches use it.
     - the planted fault wake_latched, a keeper that latches WAKE high, which must fail
       function_typ (in a patched copy at tt the channel scored 0 right decisions and the ramps
       bench 3 slow wakes, 0 fast wakes and 1 wake at enable), and the unit test of the include
   * - 32
     - No bench watched WAKE across a RANGE change. The impact and rail benches skipped the 0.3
       and 0.5 s after the switch, and in the channel bench the switch fell inside a window that
       must wake.
     - medium
     - A window from each RANGE change to the next event, with the patch still, in the channel
       bench (both directions, 1 s each), the impact bench (0.3 s), the margin, rail and drop
       benches (0.5 s).
     - channel_range_quiet, impact_range_quiet, margin_range_quiet and rail_range_quiet at every
       corner, drop_range_quiet with 10 mismatch samples at every corner
   * - 33
     - VF must rise by the trip offset, so a fast edge at PIE below about 0.1 V never wakes,
       however fast. An impact that returns as fast holds VF up only while it lasts, and then only
       the impact kick can trip the stage. KICK rests at VSS, so VF must first lift it to the kick
       diode's conduction, and at tt a 1e4 V/s impact of up to 0.57 V did not wake.
     - medium
     - None stands. Three attempts are recorded in the design failure Small fast impacts missed.
       The third, a bias of about 17 pA on KICK with a 0.4 pF kick capacitor and a larger floor,
       woke on the 0.3 V impact at every corner but woke on the 0.6 V supply fall in 6 of 10
       mismatch samples at slow and lifted the low-range threshold at fast past the stretch row's
       1.4 V/s, so the stage stays as it was and impact_small_wake stands on the pending list.
     - impact_small_quiet (0.05 V never wakes) and impact_small_wake (0.3 V wakes) at every
       corner, and the step bench for the datasheet's smallest waking impact and step and the
       longest WAKE

The whole macro drawn
---------------------

With the reference, the level shifter and the top cell drawn, the wiring between the blocks is part
of every row's netlist. The rows below name what the top cell had to answer and where it is seen.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A logic line beside VF, VR, the bias lines or the stage's nodes A, B, X, Y, Z and KICK
       couples each 3.3 V edge onto them. B and Y idle low on 90 pA sinks with 10 to 15 fF, so
       2 fF is enough for a false WAKE.
     - high
     - The range lines climb the macro's right edge and reach the arrays through a channel above
       the top row, around the stage. In the middle channel a VSS plane on Metal3 lies between the
       bias lines and the logic lines, and VSS walls, strips and wires stand wherever a logic line
       comes near. The extraction adds no coupling from a logic line onto A, B, X, Y or KICK, and
       0.01 fF from WAKE_HV onto Z.
     - range_toggle_quiet of signoff/bobra_channel.toml at every corner (0 wakes in its run of
       2026-12-23), and the RANGE-window rows of signoff/bobra.toml on the whole extraction
   * - 35
     - VF and VR must carry the same wiring capacitance to VDD and to VSS, or a move of VDD moves
       VF - VR.
     - medium
     - The VR side's array and detector are the VF side's cells mirrored, each runs as one
       TopMetal1 band of the same length over a VSS shield, and every top-cell wire touching them
       is drawn twice. The extraction gives VF 52.6 fF to VDD and 56.2 fF to VSS, VR 55.1 and
       64.9 fF, of which 11.6 fF on VR is the replica detector's plate on VSS.
     - the rail and drop rows on the whole extraction
   * - 36
     - The extracted level shifter puts a net's whole diffusion on one terminal of each gate
       capacitor whose source, drain and body share that net, as the threshold stage does.
     - low
     - None yet. The junctions sit at zero bias.
     - the open item threshold_extracted_junction_areas on the pending list
   * - 37
     - The planted faults reference_output_length and wake_latched patched only the schematics of
       the reference and the level shifter. Once those were drawn, every row ran on their
       extraction, and in the CI run of a16d2bd neither fault moved its row.
     - high
     - Each patch draws the same change in the block's layout script, and the fault builds with
       `make extract` (design failure Planted faults that missed the drawn blocks).
     - the faults themselves: in patched copies at tt the channel gave 0 right decisions with
       wake_latched and the model's threshold rose to 1.712 V/s with reference_output_length
   * - 38
     - With VDDL up and EN high, a VDD rise slower than 1 ms can wake the host, since STARTCTAT
       and HOLD couple up only partly.
     - medium
     - The datasheet limits that rise to 1 ms.
     - power-on bench, 1 ms rise
