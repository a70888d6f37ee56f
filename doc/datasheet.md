# BOBRA datasheet

BOBRA is a strain-rate wake-up macro for IHP SG13G2 on the always-on 3.3 V rail. You connect a
piezoelectric patch to its input PIE, and the macro raises WAKE, a 1.2 V logic output, when the
patch voltage rises faster than a programmed slope. RANGE selects a threshold near 1 V/s or near
10 V/s. The macro draws about 42 nA from VDD while armed and under 0.01 nA in power-down at 27 C.

## Design

PIE reaches the filter node VF through the coupling capacitor Cc, four cap_cmim units of 5.0 pF
together. VF hangs from subthreshold pMOS diodes to VDD and is pulled down by nMOS sinks that the
reference biases. At rest the diodes carry the sink current and VF sits one diode drop below VDD.
A rising input drives the current Cc times the slope into VF and takes it from the diodes. When
that current approaches the sink current, VF leaves its rest level and the threshold stage trips.
The slope threshold is therefore (1 - 1/K) Ib / Cc, where Ib is the sink current on VF and K = 10
is the mirror ratio of the stage. After the ramp the sinks discharge VF slowly, so a steeper ramp
keeps VF high for longer. A falling input draws its current from the diodes, so the return edge of
an impact never wakes the host.

RANGE sets the number of diode cells on VF, 1 cell on the low range and 10 cells on the high range.
The current of each cell stays the same, so the range ratio rests on the cell count and on the
matching of the sinks. A replica node VR has its own Cc to VSS and its own diode array with the same
selection. The stage compares VF with VR, so a move of VDD, which both nodes see alike, does not
wake the host. It trips when the current of its trip device on VF falls below 1/K of the current
of an equal device on VR. A pull-up of about 12 pA on the stage output holds the stage idle
whenever the replica current collapses, as it does when VDD falls faster than the sinks can follow.

The sink bias is one quarter PTAT, from a beta multiplier on rhigh, and three quarters CTAT, from a
second core that holds the weak-inversion VGS of an nMOS across rhigh. The two slopes cancel, so
the low-range threshold stays within 0.9645 to 0.9850 V/s from 0 to 70 C at tt in run D.

An impact much faster than the node time constant holds VF above the trip level for only tens of
microseconds. A 0.2 pF capacitor couples the slew of VF into a diode whose current is mirrored onto
the stage output, so such an impact still trips the stage. A copy of that capacitor and diode loads
VR, so VF and VR see the same capacitance. A stretcher then holds WAKE high for
12 to 50 ms over the corners and crossings, long enough for a 1 kHz counter. A bias hold keeps the
stage idle while its bias is absent, at power-on with EN already high and VDD rising in 1 ms or
less, and after a dip of VDD.

With EN low the reference carries no current, the diodes are cut from VDD, VF and VR are parked at
VSS and WAKE is held low. On enable VF and VR climb to rest from below together, where the stage is
idle, so enabling does not wake the host.

The macro is also powered down while VDDL is absent, whatever EN was. A sense node in the level
shifter sits on a gate capacitor to VDD, so it comes up high with VDD, and a keeper holds it. While
it is high it holds the EN up-shifter in power-down. A thick-oxide nMOS with its gate on VDDL clears
it once VDDL is up, and a pull-up of about 30 pA from the reference sets it again when VDDL falls
while armed. The node between the two WAKE inverters sits on a gate capacitor to VDDL, so WAKE
stays low while VDDL rises.

    PIE --||-- VF ---------------------+------------------------------+
          Cc   |                       |                              |
          bobra_detector     bobra_diode_array (1 or 10 cells)   bobra_threshold
                                       ^ IPA                     VF against VR, K = 10,
    VSS --||-- VR ---------------------+-------------------------    impact kick, bias hold,
          Cc   bobra_detector  bobra_diode_array (replica)            stretcher -> WAKE_HV
                                       ^ IPA                          ^ IS       |
                                       |                              |          |
    EN, RANGE (1.2 V) -> bobra_level_shift -> EN_HV, RANGE_HV -> bobra_reference |
    WAKE (1.2 V) <----- bobra_level_shift <--------------------------------------+

## Blocks

Each block is one hand-written SPICE file under spice/, with the reason for each size beside the
device. spice/bobra_channel.spice is the top level. Every block is drawn, and the top cell
bobra_channel places and wires all seven instances, so the macro's flat extraction carries the
blocks' capacitance and the wiring between them, and the top level carries no estimated wire load.

| Block | Contents | Drawn |
|---|---|---|
| bobra_reference | weak-inversion beta multiplier on rhigh, CTAT core (VGS over rhigh), a start node for each core, power-down clamps, IPA (1.64 nA, a quarter PTAT), IS (0.73 nA, CTAT) and the pull-up of the VDDL-absent sense (about 30 pA) | yes |
| bobra_detector | Cc of four cap_cmim units of 28.9 x 28.9 um with VF on the top plates, park switch | yes |
| bobra_diode_array | 15 cells in segments of 1, 2, 4 and 8, each segment alive on its own node, pass switches to VF for segments 1, 2 and 8, diode header, sink mirror input | yes |
| bobra_threshold | trip pair of 144 diode units on VF and VR, replica mirror load with K = 10, hysteresis leg switched at its source, replica floor, impact kick and its replica on VR, bias hold, starved inverters, wake stretcher | yes |
| bobra_level_shift | up-shifters for EN and RANGE, with both range outputs low in power-down, VDDL-absent sense that holds them in power-down, down-shifter for WAKE held low while VDDL rises | yes |

The 4-cell segment of the diode array is drawn and biased for the matching of the others, and for a
later trim or third range, but has no switch to VF.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.3 V | always-on rail, 3.0 to 3.6 V |
| VDDL | supply | 1.2 V | logic rail, 1.08 to 1.32 V, high level of WAKE and of the EN and RANGE inputs |
| VSS | ground | | |
| PIE | input | analog | piezo input, AC-coupled through Cc to VF |
| EN | input | 1.2 V | high arms the macro, low powers it down |
| RANGE | input | 1.2 V | low selects the low range (near 1 V/s), high the high range (near 10 V/s) |
| WAKE | output | 1.2 V | high while VF is above the trip level and for at least 12 ms after |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| VDD rise from 0 V, with VDDL up and EN high | | | 1 | ms |
| Temperature | 0 | 27 | 70 | C |
| Patch capacitance, as simulated | | 25.2 | | nF |
| Patch lead resistance, as simulated | | 100 | | ohm |
| Patch leakage, as simulated | | 100 | | Gohm |
| Height of a test ramp or impact at PIE | | 1.5 | | V |
| Load on WAKE | | one sg13g2_inv_1 | | |
| Counter clock | | 1 | | kHz |

Every figure on this page was simulated with the kit's pad clamps diodevdd_2kv and diodevss_2kv from
PIE to VDD and VSS, EN and RANGE driven by kit inverters on VDDL, and WAKE loaded by a kit inverter.
The corners are these:

| Corner | Process | VDD (V) | VDDL (V) | Temperature (C) | Resistors, capacitors, bipolars |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typical |
| slow | ss | 3.0 | 1.08 | 0 | wcs |
| fast | ff | 3.6 | 1.32 | 70 | bcs |

## Electrical characteristics

Run A and run K ran on the flat extraction of the whole drawn macro (capacitance only), the wiring
between the blocks included, as `make extract` writes it. The other runs on this page were made
before the reference and the level shifter were drawn. In each of them the detector, the diode
array and the threshold stage are simulated from their extracted layouts, and the reference and
the level shifter from their schematics with estimated wire loads. This page calls that netlist the
extracted core, and those runs were not made again on the whole macro. signoff labels every figure
"on the schematic", since the benches drive EN and RANGE through the kit's inverter, whose
schematic it takes. The limits are the specification's and the project's own rows of signoff/bobra.toml, and a
row marked stretch gates nothing.

The table below comes from run A, the sign-off, whole. The tables after it come from the other runs
named beside them, which run single benches.

| Run | Command | Date | Netlist |
|---|---|---|---|
| A | `signoff run signoff/bobra.toml` in a clean-clone run of .ci/run, named in the table | in the table | whole macro, from `make extract` |
| C | `make datasheet-data`, which runs benches/datasheet_impact.sp in ngspice at tt | 2026-12-22 | extracted core, from `signoff extract signoff/bobra.toml` |
| D | `signoff sim signoff/bobra.toml threshold --corner tt --at temp=0,27,70 --samples 0 --out build/datasheet_threshold` | 2026-12-22 | extracted core |
| E | `signoff sim signoff/bobra.toml supply --corner tt --at temp=0,27,70 --samples 0 --out build/datasheet_supply` | 2026-12-22 | extracted core |
| G | `make -j5 crossings`, recorded in Corners, crossings and mismatch, section Crossings | 2026-12-22 | extracted core |
| K | `make -j 7 crossings` on commit 62c4007, recorded in Corners, crossings and mismatch, section Crossings on the whole macro | 2026-12-23 | whole macro, from `make extract` |
| H | `make noise`, recorded in Noise of VF against VR | 2026-12-22 | schematic |
| M | `signoff sim signoff/bobra.toml step --corner CORNER --samples 0`, one run a corner | 2026-12-23 | extracted core |

Runs C to H were made on 2026-12-22, before the level shifter gained its VDDL-absent sense and the
threshold stage its replica kick capacitor and its new hysteresis leg, and were not run again.

<!-- results: generated by scripts/results_tables.py -->

This table is generated by scripts/results_tables.py from spec/values.csv of `signoff run signoff/bobra.toml` in the clean-clone run of .ci/run on commit e15cb64, 2026-12-23. The figures threshold.high_vps and threshold.low_vps have no row and come from the run.log files of the same run. The script overwrites any edit that you make between its markers.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.978 | 0.750 | 1.38 |
| High-range threshold (V/s) |  | 9.67 | 7.38 | 13.6 |
| Range ratio, 10 samples | 8 to 12 | 9.61 to 10.5 | 9.61 to 10.6 | 9.66 to 10.4 |
| Low-range threshold of the 10 samples (V/s) |  | 0.925 to 1.03 | 0.694 to 0.787 | 1.32 to 1.45 |
| Threshold spread, stretch (V/s) | 0.7 to 1.4 | 0.978 | 0.750 | 1.38 |
| Wakes on enable, on three 0.5 V/s ramps and on three 2 V/s ramps | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 |
| Wakes on three ramps each at 0.6, 1.67, 6 and 16.7 V/s, then after the RANGE change | 0, 3, 0, 3, 0 | 0, 3, 0, 3, 0 | 0, 3, 0, 3, 0 | 0, 3, 0, 3, 0 |
| Right decisions of four ramps over both ranges | 4 | 4 | 4 | 4 |
| Wakes after each RANGE change in the channel bench | 0 | 0 | 0 | 0 |
| Enable to armed (ms) | at most 2 | 0.514 | 0.723 | 0.512 |
| Reference current at enable (percent of final) | at most 1 | -0.00412 | 6.07e-5 | 0.0710 |
| Armed current (nA) | at most 200 at tt | 41.6 |  |  |
| Power-down current (nA) | at most 10 at tt | 0.00309 |  |  |
| Power-down current at 70 C, stretch (nA) | at most 30 | 0.0359 | 0.0124 | 0.171 |
| Impacts of 1e3, 1e4 and 1e5 V/s that wake, of six | 6 | 6 | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | at least 5 | 24.9 | 22.6 | 29.3 |
| Wakes of a 0.05 V and of a 0.3 V impact at 1e4 V/s on the low range | 0, 1 | 0, 0 | 0, 0 | 0, 0 |
| Wakes after the RANGE change in the impact bench | 0 | 0 | 0 | 0 |
| Wakes on VDD falls and rises of 0.2 V and after the RANGE change, worst of 0, 27 and 70 C | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Wakes on a 0.6 V fall of VDD from 3.6 to 3.0 V and after the RANGE change, worst of 10 samples | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Wakes at power-on with EN high, VDD rising in 1 ms, and after a dip to 1.5 V | 0 | 0 | 0 | 0 |
| Wakes on a 2 V/s ramp after them | 1 | 1 | 1 | 1 |
| VDD current with VDDL absent (nA) | at most 10 | 0.00408 | 2.18e-4 | 0.157 |
| Wakes while VDDL returns and at enable, then of a 2 V/s ramp | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Wakes after a 20 ms loss of VDDL while armed, then of a 2 V/s ramp | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Peak of WAKE while VDDL rises in 1 ms (mV) | at most 300 | 1.13 | 5.28 | 0.659 |
| Leakage onto VF (percent of one cell), armed with VF at VDD - 0.03, 0.1, 0.2 and 0.3 V, and in power-down | at most 1 |  |  | 0.893, 0.351, 0.235, 0.171, 5.17e-8 |
| Model threshold against the transistors' (percent) | -15 to 15 | 1.76 | 2.84 | -2.42 |
| Model's own low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.999 |  |  |
| Counts of d_cosim after one 20 V/s ramp on the high range, of each 1e3 V/s impact on its own range, changes on the wrong range and rises without a count | 1; 1, 1; 0; 0 | 1; 1, 1; 0; 0 | 1; 1, 1; 0; 0 | 1; 1, 1; 0; 0 |
| Counter testbench failures and unknown outputs after reset | 0, 0 | 0, 0 |  |  |
| Route violations, setup and hold slack (ns) of the flow at the slow and fast library corners | 0, at least 0, at least 0 | 0, 799999.1, 0.125 |  |  |

<!-- end of results -->

Every window of a bench that must stay quiet counts each rise of WAKE and a WAKE still high at its
end, and every window that must wake counts only one rise with WAKE low again at its end (BOBRA
benches and make targets, section How a bench scores WAKE). Each leakage state starts from a DC
operating point and must show settled currents. The kit's cap_cmim model has no dielectric
leakage, so the four Cc units add none of their own to the leakage row.

| Parameter | tt | slow | fast | Run |
|---|---|---|---|---|
| WAKE delay of a 1e3 V/s impact, low range (us) | 548 | | | C |
| WAKE pulse of that impact (ms) | 25.0 | | | C |
| Noise of VF - VR at rest, low range, 10 uHz to 1 MHz (mV rms) | 0.127 | 0.124 | 0.132 | H |

The noise row is an estimate from ngspice's small-signal `.noise` analysis at the armed operating
point, on the schematic. The lower end of the stage's trip offset, 70 mV, is more than 500 times the
largest figure, so noise cannot trip the stage from rest. Noise of VF against VR, sections Results
and What was not done, gives the details and the limits of that estimate.

### Smallest waking edge and longest WAKE

VF must rise by the stage's trip offset, about 0.1 V, before the stage can trip, so an edge at PIE
smaller than that never wakes, however fast. An impact that returns as fast holds VF up only while
it lasts, so only the impact kick can trip the stage. KICK rests at VSS with no current, and VF must
first lift it to the kick diode's conduction, so the smallest impact that wakes is about five times
the smallest step. The project's row for a 0.3 V impact at 1e4 V/s is not met (Limits not met). A
rising step that does not return leaves VF clamped above VDD until the sinks discharge it, and WAKE
stays high all that time. The longest WAKE comes from the return edge of a
falling impact, which the pad clamp turns into a rising step of about 0.9 V. Run M made these
figures, each edge at 1e4 V/s from rest, 0.4 s after enable, on the low range, bisected to
1 percent.

| Figure | tt | slow | fast |
|---|---|---|---|
| Largest impact that does not wake (V) | 0.569 | 0.518 | 0.469 |
| Smallest impact that wakes (V) | 0.572 | 0.522 | 0.472 |
| Largest step that does not wake (V) | 0.120 | 0.110 | 0.127 |
| Smallest step that wakes (V) | 0.121 | 0.111 | 0.128 |
| Longest WAKE, after a 1.5 V falling impact (s) | 0.543 | 0.945 | 0.206 |

A step that does not return raises WAKE once, for up to a second at slow, so your host sees one
wake and the event counter counts one. A rising step smaller than about 0.11 V never wakes,
however fast it rises.

### Threshold and current over temperature

At tt the thresholds and the armed current vary little over temperature. Runs D and E made these
figures.

| Temperature (C) | Low-range threshold (V/s) | High-range threshold (V/s) | Ratio | Armed current (nA) | Power-down current (nA) |
|---|---|---|---|---|---|
| 0 | 0.9815 | 9.709 | 9.89 | 40.57 | 0.0019 |
| 27 | 0.9850 | 9.696 | 9.84 | 41.55 | 0.0049 |
| 70 | 0.9645 | 9.540 | 9.89 | 42.50 | 0.041 |

The low-range threshold moves 2.1 percent from its highest to its lowest value, and the
high-range threshold 1.7 percent.

![Threshold against temperature at tt](datasheet/threshold_temperature.png)

Figure 1. Slope threshold against temperature at tt on both ranges, on the extracted core. Plotted
by scripts/datasheet_plots.py (`make datasheet-plots`, 2026-12-22) from build/datasheet_threshold,
the folder of run D, 2026-12-22. The low-range points are signoff's threshold_low row in its
spec/values.csv, and the high-range points are the high_vps figures in the log of the same run,
build/datasheet_threshold.log. The model points are the tt rows of the model records in
doc/model/threshold_temperature.csv, which `make model-records` wrote on 2026-12-22 from
model/records.toml (the model fitted at each temperature).

![Armed current against temperature at tt](datasheet/armed_current.png)

Figure 2. Armed supply current on VDD against temperature at tt, on the extracted core. Plotted by
scripts/datasheet_plots.py (`make datasheet-plots`, 2026-12-22) from the armed_current row of
build/datasheet_supply/spec/values.csv, which run E wrote on 2026-12-22. The bench takes the larger
of the two ranges' currents.

### Impact response

A fast impact drives VF well above VDD through Cc. VF levels off about 0.58 V above VDD, where
the junctions on VF begin to conduct. WAKE rises 548 us after the start of a 1e3 V/s impact and
stays high for 25.0 ms. After the return edge VF falls about 0.28 V below rest and recovers through
the diodes, and WAKE stays low for the rest of the 0.1 s record.

![One impact at 1e3 V/s](datasheet/impact.png)

Figure 3. PIE, VF, VR and WAKE for one 1.5 V impact at 1e3 V/s on the low range that returns as
fast, 0.4 s after enable, at tt on the extracted core. The left column shows the edge and the
right column the whole WAKE pulse, with time taken from the start of the impact. Plotted by
scripts/datasheet_plots.py (`make datasheet-plots`, 2026-12-22) from build/datasheet/impact.csv,
which run C wrote on 2026-12-22 from the `wrdata` output of benches/datasheet_impact.sp.

The delay from the start of a 1.5 V ramp to the rise of WAKE falls steeply with the slope.

| Slope (V/s) | Delay, low range (ms) | Delay, high range (ms) |
|---|---|---|
| 1.05 | 556 | |
| 1.5 | 161 | |
| 2 | 96.0 | |
| 10 | 15.6 | |
| 10.5 | | 55.8 |
| 15 | | 19.1 |
| 20 | | 12.2 |
| 100 | 2.74 | 2.89 |
| 1e3 | 0.549 | 0.567 |
| 1e4 | 0.073 | 0.075 |
| 1e5 | 0.0091 | 0.0093 |

![WAKE delay against slope](datasheet/wake_delay.png)

Figure 4. Delay from the start of a 1.5 V ramp to the rise of WAKE through VDDL/2, against the
ramp's slope, on both ranges at tt on the extracted core. Each ramp starts 0.4 s after enable, as
in the threshold bench, and each run stops when WAKE rises. Plotted by scripts/datasheet_plots.py
(`make datasheet-plots`, 2026-12-22) from build/datasheet/delay.csv, which run C wrote on
2026-12-22 from benches/datasheet_impact.sp. The dashed model curves are the tt rows of
doc/model/wake_slope.csv, which `make model-records` wrote on 2026-12-22. Their ramps also start
0.4 s after enable.

## Application

### Connecting the patch

Connect the patch between PIE and VSS, and place the kit's pad clamps diodevdd_2kv and
diodevss_2kv from PIE to VDD and VSS, as every bench does. The macro does not bias PIE. The benches
return it to VSS through the patch's 100 Gohm of leakage, so give PIE a DC path of that order to
VSS if your patch has none. The patch capacitance of 25.2 nF is large against Cc, so the slope at
PIE is the slope of the patch's open-circuit voltage. Only ramps and impacts of 1.5 V were
simulated. A swing that takes PIE more than a diode drop outside the rails turns on the pad clamps,
and no run shows its effect on the threshold.

### Choosing the range

Set RANGE low to wake on slopes above about 1 V/s and high to wake on slopes above about 10 V/s.
At the three corners of run A, the low range stayed quiet on 0.6 V/s ramps and woke on every
1.67 V/s ramp, and the high range stayed quiet on 6 V/s ramps and woke on every 16.7 V/s ramp. Over
the crossings of process, supply, temperature and passives of run K, the low-range threshold lies
between 0.687 and 1.552 V/s (0.694 and 1.558 V/s in run G). Choose the range so that every slope that must wake the host lies
above these bands, and every slope that must not wake it lies below them.

You can change RANGE while armed. The channel, impact, margin, rail and drop benches each change
RANGE with the patch still and watch WAKE from the change to the next event, 0.3 to 1 s, and the
rows that hold WAKE low there are in the table of run A. In run A no change raised WAKE at any
corner, so you need not ignore WAKE after a change made with the patch still. A change during a ramp
switches the threshold in the middle of it, which no run shows.

### Enabling

Drive EN high to arm the macro. Starting from zero current, the reference comes within 5 percent
of its final current within 2 ms at every corner (0.56 ms at tt). VF and VR then climb to rest from
below. Every threshold figure on this page uses a ramp that starts 0.4 s after EN rises, when VF and
VR are within a few millivolts of rest, so allow 0.4 s after enable before you rely on the
threshold. In run A every bench watches WAKE from the EN edge, and enabling raised it in none.
Drive EN low to power the macro down. WAKE is then held low.

### Power sequencing

You can bring up VDD and VDDL in either order. If VDDL is up and EN is high while VDD rises, VDD
must rise in 1 ms or less, as in the power-on bench. A slower rise with EN high fails: it can wake
the host during the rise and, at ff and 70 C, leave WAKE high with the stage unbiased until EN is
driven low. Otherwise hold EN low until VDD is within its range, or bring VDDL up after VDD.

While VDDL is absent the macro is powered down, whatever EN was, and draws the power-down current
from VDD. A sense node in the level shifter comes up high with VDD and holds the EN up-shifter in
power-down until VDDL is up. WAKE stays low while VDDL rises. If your chip gates its 1.2 V domain
while VDD stays up, the macro powers down about 5 ms after VDDL starts to fall and arms again once
VDDL returns with EN high, as after any enable, so allow 0.4 s again before you rely on the
threshold.

The rows of the sequence bench are in the table of run A. In single runs of `signoff sim
signoff/bobra.toml sequence --corner tt,slow,fast --samples 0` on 2026-12-23, EN_HV fell 5.1, 5.5
and 4.7 ms after VDDL started to fall at tt, slow and fast. The crossing of ss gates at 0 C with VDD
at 3.6 V and VDDL at 1.08 V, where the clearing device has the least drive against the keeper, met
every row of the sequence bench too (Corners, crossings and mismatch, section Power sequencing
crossing).

### Reading the event counter

rtl/bobra_counter.sv counts the impacts that WAKE reports, one count for each range, on a 1 kHz
clock from the host. Connect WAKE to its wake input and RANGE to range_high. WAKE and RANGE each
pass through a two-flop synchroniser. The debounce moves its level only after three equal
synchronised samples, so a WAKE pulse that spans fewer than three rising clock edges is never
counted, and a low gap that spans fewer than three edges joins two pulses into one impact. An
impact is accepted when the debounced level rises, and RANGE as synchronised at that edge selects
the count. Each count is 8 bits wide and holds at 255. reset_n clears the counter at once, without
a clock, and its release takes effect at the second rising edge after reset_n rises. A WAKE pulse
that is still high at release is a new rising level and counts once.

| Port | Direction | Width | Function |
|---|---|---|---|
| clock | input | 1 | 1 kHz counter clock |
| reset_n | input | 1 | asynchronous reset, active low |
| wake | input | 1 | WAKE of the macro, asynchronous |
| range_high | input | 1 | level of RANGE, high for the high range, asynchronous |
| count_low | output | 8 | impacts accepted on the low range, saturating at 255 |
| count_high | output | 8 | impacts accepted on the high range, saturating at 255 |

The edges count rising clock edges after the event.

| Step | Edge | Time at 1 kHz |
|---|---|---|
| first synchronised sample of a WAKE edge | 2nd | 1 to 2 ms |
| third equal sample | 4th | 3 to 4 ms |
| impact counted, or debounced level low again | 5th | 4 to 5 ms |
| RANGE sample used for that count | 3rd | 2 to 3 ms |
| counter out of reset after reset_n rises | 2nd | 1 to 2 ms |
| WAKE pulse or gap always seen | | 3 ms or longer |
| WAKE pulse or gap never seen | | shorter than 2 ms |

The macro holds WAKE high for at least 12 ms, so every wake counts once. Between 2 and 3 ms a
pulse counts or not with its phase against the clock.

benches/logic/ holds the counter's two SystemVerilog benches, which run in Icarus Verilog
(iverilog -g2012) by `make logic` and as the command bench logic. The testbench drives WAKE as the
channel's stretched pulse and checks impacts on both ranges, the latency above, pulses and gaps over
two and three edges, back-to-back impacts, a RANGE change before and after acceptance, reset during
a pulse and saturation of both counts, and then runs 400 random pulses against a reference model
with a fixed seed. It prints `failures = N`. The reset test asserts reset from the power-up state,
during a pulse and with the clock held, and counts the unknown (x or z) outputs after reset as
`reset_unknowns = N`. The planted fault counter_debounce_two takes the debounce down to two samples
and must fail logic_bench.

flow/run.sh takes the counter through the stock OpenROAD-flow-scripts flow under $FLOW_HOME, on
ihp-sg13g2 and sg13g2_stdcell, with flow/config.mk and the 1 kHz constraints of
flow/constraint.sdc. The flow repairs at the slow and fast library corners together. OpenSTA then
times the final netlist with the flow's RC extraction at each corner alone, with every cell and
wire delay derated by 5 percent (0.95 early, 1.05 late). scripts/flow_figures.py reads the router's
violation count and the worst slacks from those reports. The run takes 2 to 3 minutes on one core.
The flow's figures are rows of run A. In the run of `signoff sim signoff/bobra.toml flow` on
2026-12-22 the setup slack was taken at the slow library corner (1.08 V, 125 C) on the count
outputs against 200 us of output delay, the hold slack at the fast library corner (1.32 V, -40 C)
on the synchroniser's second stage, and the die was 114.5 x 114.5 um with 25 flip-flops and 122
cells.

The cosim bench runs the counter in ngspice through d_cosim on the extracted core. After reset it
counts one 20 V/s ramp on the high range, then one 1e3 V/s impact on each range with RANGE changed
between them, with its 1 kHz clock running throughout. Its counts are rows of run A.

## Layout

Every block is drawn, and the top cell bobra_channel places and wires them into the whole macro,
437.20 x 159.56 um (69,760 um2). The top row holds, from the left, the detector on VF, the diode
array on VF, the threshold stage, the diode array on VR and the detector on VR, the VR side a mirror
image of the VF side. The reference and the level shifter form the bottom row. Each cell is one
Magic Tcl script under layout/, and `make layout` writes the GDS and the macro's LEF abstract into
build/layout/. Each leaf has a configuration of kind analog of its own under signoff/, in which
`signoff run` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, the C-only
extraction and one row on the block alone. Layouts describes each drawing in a section of its own,
with the block's own sign-off figures.

| Block | Size (um) | Row of its own configuration |
|---|---|---|
| bobra_detector | 60.3 x 64.2 | Cc from PIE to VF, 4.4 to 5.7 pF |
| bobra_diode_array | 50.1 x 60.6 | sink current of one cell, 4.5 to 6.5 pA, and the ratio of the range selections, 9.5 to 10.5 |
| bobra_threshold | 172.8 x 55.2 | trip offset VF - VR, 70 to 150 mV |
| bobra_reference | 289.3 x 75.1 | IPA into the arrays' mirror inputs, 1.24 to 2.47 nA |
| bobra_level_shift | 64.1 x 42.3 | VDD current with VDDL absent, at most 10 nA |
| bobra_channel | 437.2 x 159.6 | no wake through four RANGE changes while armed with the patch still |

The pins of the macro, with the origin at its lower left corner:

| Pin | Layer | Place (um) |
|---|---|---|
| VDD | TopMetal2 | straps across the whole width at y = 126.06 to 134.06 and 69.56 to 74.56 |
| VSS | TopMetal2 | straps across the whole width at y = 149.56 to 159.56, 83.06 to 88.06 and 37.06 to 46.06 |
| PIE | Metal5 | left edge, x = 0 to 1.00, y = 123.06 to 125.06 |
| VDDL | Metal2 | bottom edge, x = 368.00 to 368.30 |
| EN | Metal2 | bottom edge, x = 368.70 to 369.00 |
| RANGE | Metal2 | bottom edge, x = 369.40 to 369.70 |
| WAKE | Metal2 | bottom edge, x = 370.10 to 370.40 |

Your chip grid may use TopMetal2 over the macro only along the macro's own straps, VDD on VDD and VSS
on VSS. The LEF obstructs TopMetal2 elsewhere and every layer below it, TopMetal1 over the
detectors included. VDD is the 3.3 V rail, so keep it apart from the chip's 1.2 V net.

![bobra_detector layout](layout/bobra_detector.png)

Figure 5. bobra_detector, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the GDS
that `make layout` writes.

![bobra_diode_array layout](layout/bobra_diode_array.png)

Figure 6. bobra_diode_array, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the
GDS that `make layout` writes.

![bobra_threshold layout](layout/bobra_threshold.png)

Figure 7. bobra_threshold, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the GDS
that `make layout` writes.

![bobra_channel layout](layout/bobra_channel.png)

Figure 8. bobra_channel, the whole macro, plotted by doc/layout/plot_layout.py (`make layout-plots`)
from the GDS that `make layout` writes.

## Limits not met

The first two items stand on signoff's pending list as open, and the third is a finding of the
extraction on the same list. The fourth is a stretch row, which gates nothing, missed at two
crossings outside CI, and the fifth a crossing run outside CI that gave no figure, on the pending
list too.

| Item | Limit | Best figure | State |
|---|---|---|---|
| impact_small_wake, a 0.3 V impact at 1e4 V/s that returns as fast wakes | 1 wake | 0 wakes at tt, slow and fast; smallest waking impact 0.57 V at tt (run M) | open after three recorded attempts on the impact kick (design failure Small fast impacts missed). The third woke at every corner but woke on the 0.6 V supply fall in 6 of 10 mismatch samples at slow and moved the low-range threshold at fast to 1.403 V/s, so it was not kept |
| Mismatch runs of `make mismatch` | every sample meets its rows | every sample that ran met them, range ratio 8.94 to 11.06 over 99 samples at tt | 5 of 220 sample runs stopped with "Timestep too small" and gave no figure. Run again one at a time on 2026-12-23 after the hysteresis change, range ratio sample 23 at tt and margin samples 2, 7 and 8 and ramps samples 12, 21 and 24 at slow ran through, margin sample 14 at slow still stops, and the second stopped ramps sample, which the record does not name, was not run again |
| Junction areas of the extracted threshold stage | none zero | the gate capacitor on A has as=0 and ps=0 and the one on Z carries its row's whole VDD diffusion | both at zero bias, so no figure moves. Not yet looked into |
| Low-range threshold at the crossings, stretch | 0.7 to 1.4 V/s | 0.687 and 1.552 V/s (run K) | missed at ff with wcs passives and at ss with bcs passives |
| Sequence bench at the crossing fast_slow_passives (ff, 3.6 V, 70 C, wcs passives) | every row met | no figure (run K) | ngspice had not finished its transient after signoff's 30 minutes, twice, with the steps crawling at the trip of the ramp after the loss of VDDL. On signoff/pending as crossings_sequence_stall |

The mismatch and tolerance figures are in Corners, crossings and mismatch, sections Mismatch and
Tolerance check. The crossings and their misses are in the same document, sections Crossings on the
whole macro and Crossings.

## Making the figures

The table of run A is written into this page and into BOBRA by scripts/results_tables.py, with
`make results-tables RUN=build/signoff/bobra COMMIT=... DATE=...` after a clean-clone run of
.ci/run, from the spec/values.csv and run logs of that run. Edit its lines in the script, never
between its markers here. Run M is `signoff sim signoff/bobra.toml step --corner tt,slow,fast
--samples 0`, which takes about 15 minutes of one core a corner.

`make datasheet-data` runs C, D and E into build/ and takes about half an hour of one core. It
needs the drawn blocks' GDS from `make layout`. `make datasheet-plots` then redraws Figures 1 to 4
from those runs and from the model records under doc/model where they exist.
