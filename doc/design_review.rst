BOBRA design review
===================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand from the kit's model files and ran no simulation. A second review of the plan added
two cases, and the changes that answer them were reviewed again by a reviewer who had no part in
them. The tables keep each failing case, the fix or the reason for none, and the test or run that
covers it. Rows named in the last column are rows of ``signoff/bobra.toml``, run by ``signoff run``
in CI.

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
     - threshold bench with 10 mismatch samples at each corner (range_ratio). The 100-sample run at tt
       is not run yet.
   * - 6
     - A single 58 um cap_cmim cannot be drawn. The generator clamps it to 30 um and Cc comes out
       1.35 pF.
     - low
     - Cc is four units of 28.9 x 28.9 um, VF on the top plates.
     - netlist test of bobra_detector now. LVS of the drawn detector is pending.
   * - 7
     - Off-state leakage onto VF at ff and 70 C was not known.
     - open
     - The park switch is 0.3/20 um (about 25 fA at ff, 70 C). A segment that is not selected keeps
       its cells alive on its own node, so its pass switch sees almost no drain bias.
     - single-device runs at ff, 70 C while sizing. A block bench of the leakage onto VF is pending.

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
