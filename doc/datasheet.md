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
wake the host.

The sink bias is one quarter PTAT, from a beta multiplier on rhigh, and three quarters CTAT, from a
second core that holds the weak-inversion VGS of an nMOS across rhigh. The two slopes cancel, so
the low-range threshold stays within 0.9645 to 0.9850 V/s from 0 to 70 C at tt in run D.

An impact much faster than the node time constant holds VF above the trip level for only tens of
microseconds. A 0.2 pF capacitor couples the slew of VF into a diode whose current is mirrored onto
the stage output, so such an impact still trips the stage. A copy of that capacitor and diode loads
VR, so VF and VR see the same capacitance. A stretcher then holds WAKE high for
12 to 50 ms over the corners and crossings, long enough for a 1 kHz counter. A bias hold keeps the
stage idle while its bias is absent, at power-on with EN already high and after a dip of VDD.

With EN low the reference carries no current, the diodes are cut from VDD, VF and VR are parked at
VSS and WAKE is held low. On enable VF and VR climb to rest from below together, where the stage is
idle, so enabling does not wake the host.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.3 V | always-on rail |
| VDDL | supply | 1.2 V | logic rail, high level of WAKE and of the EN and RANGE inputs |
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

The figures come from the runs in the table below. In every run of the transistors, the detector,
the diode array and the threshold stage are simulated from their extracted layouts (capacitance
only), and the reference and the level shifter from their schematics with estimated wire loads.
This page calls that netlist the extracted core. signoff labels such figures "on the schematic",
because two blocks of the macro are not drawn.

| Run | Command | Date | Netlist |
|---|---|---|---|
| A | `signoff run signoff/bobra.toml`, in the clean-clone CI run on commit 547e6c4 that the Results section of BOBRA records | 2026-12-23 | extracted core |
| B | `signoff sim signoff/bobra.toml ramps --corner slow`, with 0.2 pF from PIE to VSS in the ramps bench | 2026-12-22 | extracted core |
| C | `make datasheet-data`, which runs benches/datasheet_impact.sp in ngspice at tt | 2026-12-22 | extracted core, from `signoff extract signoff/bobra.toml` |
| D | `signoff sim signoff/bobra.toml threshold --corner tt --at temp=0,27,70 --samples 0 --out build/datasheet_threshold` | 2026-12-22 | extracted core |
| E | `signoff sim signoff/bobra.toml supply --corner tt --at temp=0,27,70 --samples 0 --out build/datasheet_supply` | 2026-12-22 | extracted core |
| F | `signoff sim signoff/bobra.toml model --corner CORNER --out build/model_model_CORNER` | 2026-12-22 | model against the extracted core |
| G | `make -j5 crossings`, recorded in Corners, crossings and mismatch, section Crossings | 2026-12-22 | extracted core |
| H | `make noise`, recorded in Noise of VF against VR | 2026-12-22 | schematic |
| I | `signoff sim signoff/bobra.toml cosim --corner CORNER --samples 0`, clock running throughout | 2026-12-22 | extracted core, counter in Verilator through d_cosim |
| J | `signoff sim signoff/bobra.toml leakage --corner fast --at state=N`, one run for each of the four states | 2026-12-22 | extracted core |
| K | `signoff sim signoff/bobra.toml sequence channel --corner tt,slow,fast --samples 0`, with the 8/8 thick-oxide capacitor on WAKELOWB | 2026-12-23 | extracted core |
| L | `signoff sim signoff/bobra.toml drop`, which runs the row's 10 mismatch samples at each corner | 2026-12-23 | extracted core, 10 mismatch samples |

Runs D and E are the two signoff runs of `make datasheet-data`. Only run A is a sign-off. The
others run single benches. Runs B to J were made on 2026-12-22, before the level shifter gained its
VDDL-absent sense and the threshold stage its replica kick capacitor and its new hysteresis leg,
and were not run again. Run A shows how little those changes moved the figures that both share. The limits are the specification's, and a row marked stretch gates
nothing.

| Parameter | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.982 | 0.750 | 1.383 | A |
| Low-range threshold, stretch (V/s) | 0.7 to 1.4 | 0.982 | 0.750 | 1.383 | A |
| High-range threshold (V/s) | | 9.66 | 7.38 | 13.61 | A |
| Range ratio, 10 mismatch samples | 8 to 12 | 9.29 to 10.79 | 9.24 to 10.84 | 9.47 to 10.69 | A |
| Low-range threshold, 10 mismatch samples (V/s) | | 0.871 to 1.045 | 0.661 to 0.801 | 1.254 to 1.447 | A |
| Wakes during enable | 0 | 0 | 0 | 0 | A |
| Wakes on three 0.5 V/s ramps, low range | 0 | 0 | 0 | 0 | A |
| Wakes on three 2 V/s ramps, low range | 3 | 3 | 3 | 3 | A |
| Wakes on three ramps each at 0.6 and 1.67 V/s, low range | 0 and 3 | 0 and 3 | 0 and 3 | 0 and 3 | A |
| Wakes on three ramps each at 6 and 16.7 V/s, high range | 0 and 3 | 0 and 3 | 0 and 3 | 0 and 3 | A |
| Right decisions of four impacts over both ranges, with a range change | 4 | 4 | 4 | 4 | A |
| Enable to armed (ms) | at most 2 | 0.56 | 0.81 | 0.51 | A |
| Reference current when EN rises (percent of final) | at most 1 | 0.00 | 0.00 | 0.17 | A |
| Armed current (nA) | at most 200 at tt | 41.6 | | | A |
| Power-down current (nA) | at most 10 at tt | 0.0052 | | | A |
| Power-down current at 70 C, stretch (nA) | at most 30 | 0.043 | 0.013 | 0.27 | A |
| Impacts of 1e3, 1e4 and 1e5 V/s that wake, of six | 6 | 6 | 6 | 6 | A |
| Shortest WAKE pulse of those impacts (ms) | at least 5 | 24.9 | 22.6 | 29.2 | A |
| WAKE delay of a 1e3 V/s impact, low range (us) | | 548 | | | C |
| WAKE pulse of that impact (ms) | | 25.0 | | | C |
| Wakes on VDD falls and rises of 0.2 V in 10 ms, at 0, 27 and 70 C | 0 | 0 | 0 | 0 | A |
| Wakes at power-on with EN high and after a dip to 1.5 V | 0 | 0 | 0 | 0 | A |
| Wakes on a 2 V/s ramp after power-on and the dip | 1 | 1 | 1 | 1 | A |
| Leakage onto VF, percent of one cell's sink current, worst of four states | at most 1 | | | 0.35 | A |
| Model threshold against the transistors' (percent) | -15 to 15 | +2.12 | +2.84 | -2.42 | A |
| Model's own low-range threshold (V/s) | 0.7 to 1.3 at tt | 1.002 | | | A |
| High-range count of one 20 V/s ramp, counter through d_cosim | 1 | 1 | 1 | 1 | A |
| Counts of one 1e3 V/s impact on each range, counter through d_cosim | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | A |
| Counts on the range that was not selected, counter through d_cosim | 0 | 0 | 0 | 0 | A |
| Noise of VF - VR at rest, low range, 10 uHz to 1 MHz (mV rms) | | 0.127 | 0.124 | 0.132 | H |

Every bench of run A ran through. Its leakage bench gave 0.35, 0.29 and 0.22 percent armed with VF
0.1, 0.2 and 0.3 V below VDD, and 5e-8 percent in power-down. Runs B and J, on the macro of
2026-12-22, gave the ramps rows at slow and 0.41, 0.29, 0.17 and 5e-8 percent for the four leakage
states, when the CI run of that day had lost them.

The noise row is an estimate from ngspice's small-signal `.noise` analysis at the armed operating
point, on the schematic. The lower end of the stage's trip offset, 70 mV, is more than 500 times the
largest figure, so noise cannot trip the stage from rest. Noise of VF against VR, sections Results
and What was not done, gives the details and the limits of that estimate.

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
the crossings of process, supply, temperature and passives of run G, the low-range threshold lies
between 0.694 and 1.558 V/s. Choose the range so that every slope that must wake the host lies
above these bands, and every slope that must not wake it lies below them.

The channel bench changes RANGE while armed, 0.5 s after a wake and 0.5 s before the next ramp, and
the next decision is right at every corner. Whether a change of RANGE alone can raise WAKE is not
shown by any run, so change RANGE while EN is low, or ignore WAKE for 0.5 s after a change.

### Enabling

Drive EN high to arm the macro. Starting from zero current, the reference comes within 5 percent
of its final current within 2 ms at every corner (0.56 ms at tt). VF and VR then climb to rest from
below. Every threshold figure on this page uses a ramp that starts 0.4 s after EN rises, when VF and
VR are within a few millivolts of rest, so allow 0.4 s after enable before you rely on the
threshold. Enabling did not raise WAKE in any run. Drive EN low to power the macro down. WAKE is
then held low.

### Power sequencing

You can bring up VDD and VDDL in either order. While VDDL is absent the macro is powered down,
whatever EN was, and draws the power-down current from VDD. A sense node in the level shifter
comes up high with VDD and holds the EN up-shifter in power-down until VDDL is up. WAKE stays low
while VDDL rises. If your chip gates its 1.2 V domain while VDD stays up, the macro powers down
about 5 ms after VDDL starts to fall and arms again once VDDL returns with EN high, as after any
enable, so allow 0.4 s again before you rely on the threshold.

| Sequence figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| VDD current 20 to 45 ms after VDD rises in 1 ms with VDDL at 0 V (nA) | at most 10 | 0.0060 | 0.00022 | 0.25 | K |
| Wakes while VDDL then rises in 1 ms with EN low, and after EN rises | 0 | 0 | 0 | 0 | K |
| Wakes of a 2 V/s ramp after that | 1 | 1 | 1 | 1 | K |
| Peak of WAKE while VDDL rises in 1 ms (V) | at most 0.3 | 0.00092 | 0.0045 | 0.00056 | K |
| Wakes from a 20 ms loss of VDDL while armed until the next ramp | 0 | 0 | 0 | 0 | K |
| Wakes of a 2 V/s ramp after VDDL returns | 1 | 1 | 1 | 1 | K |
| EN_HV low after VDDL starts to fall (ms) | | 5.1 | 5.5 | 4.7 | K |
| Wakes on a 0.6 V fall of VDD, 3.6 to 3.0 V in 10 ms, on each range, 10 mismatch samples | 0 | 0 | 0 | 0 | L |

Run K is `signoff sim signoff/bobra.toml sequence channel --corner tt,slow,fast --samples 0` and run L is
`signoff sim signoff/bobra.toml drop --corner tt,slow,fast --samples 10`, both on 2026-12-23 on the
extracted core. The crossing of ss gates at 0 C with VDD at 3.6 V and VDDL at 1.08 V, where the
clearing device has the least drive against the keeper, met every row of the sequence bench too
(Corners, crossings and mismatch, section Power sequencing crossing).

### Reading the event counter

rtl/bobra_counter.sv counts the impacts that WAKE reports, one count for each range, on a 1 kHz
clock from the host. Connect WAKE to its wake input and RANGE to range_high. Both pass through a
two-flop synchroniser, and a pulse is counted after three equal samples. An impact is counted 4 to
5 ms after WAKE rises, into the count that RANGE selected 2 to 3 ms after that edge. A WAKE pulse
of 3 ms or longer is always counted, and the macro holds WAKE high for at least 12 ms, so every wake
counts once. Each count is 8 bits wide and holds at 255. reset_n clears both counts at once, and
the counter leaves reset at the second rising clock edge after reset_n rises. BOBRA, section Event
counter, gives the full timing.

| Counter figure | Value | Run |
|---|---|---|
| Failures of the self-checking testbench | 0 | `signoff sim signoff/bobra.toml logic`, 2026-12-22 |
| Unknown outputs after reset | 0 | same run |
| Violations after detailed routing | 0 | `signoff sim signoff/bobra.toml flow`, 2026-12-22 |
| Worst setup slack, 5 percent derate (ns) | 799999.1 | same run, slow library corner |
| Worst hold slack, 5 percent derate (ns) | 0.1246 | same run, fast library corner |
| Die | 114.5 x 114.5 um, 25 flip-flops, 122 cells | same run |

The cosim bench runs the counter in ngspice through d_cosim on the extracted core. After reset it
counts one 20 V/s ramp on the high range, then one 1e3 V/s impact on each range with RANGE changed
between them, with its 1 kHz clock running throughout. Every count was right at tt, slow and fast
in run I.

## Layout

The detector, the diode array and the threshold stage are drawn. The reference and the level
shifter are schematics, so the macro has no layout of its own yet. Layouts describes each drawing
in a section of its own, with the block's own sign-off figures.

| Block | Size (um) |
|---|---|
| bobra_detector | 60.3 x 64.2 |
| bobra_diode_array | 50.4 x 60.6 |
| bobra_threshold | 172.8 x 55.2 |

![bobra_detector layout](layout/bobra_detector.png)

Figure 5. bobra_detector, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the GDS
that `make layout` writes.

![bobra_diode_array layout](layout/bobra_diode_array.png)

Figure 6. bobra_diode_array, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the
GDS that `make layout` writes.

![bobra_threshold layout](layout/bobra_threshold.png)

Figure 7. bobra_threshold, plotted by doc/layout/plot_layout.py (`make layout-plots`) from the GDS
that `make layout` writes.

## Limits not met

The first row stands on signoff's pending list as open. The second is a stretch row, which gates
nothing, missed at two crossings outside CI.

| Item | Limit | Best figure | State |
|---|---|---|---|
| Mismatch runs of `make mismatch` | every sample meets its rows | every sample that ran met them, range ratio 8.94 to 11.06 over 99 samples at tt | 5 of 220 sample runs stopped with "Timestep too small" and gave no figure. Run again one at a time on 2026-12-23 after the hysteresis change, range ratio sample 23 at tt and margin samples 2, 7 and 8 and ramps samples 12, 21 and 24 at slow ran through, margin sample 14 at slow still stops, and the second stopped ramps sample, which the record does not name, was not run again |
| Low-range threshold at the crossings, stretch | 0.7 to 1.4 V/s | 0.694 and 1.558 V/s | missed at ff with wcs passives and at ss with bcs passives |

The mismatch and tolerance figures are in Corners, crossings and mismatch, sections Mismatch and
Tolerance check. The crossings and their misses are in the same document, section Crossings.

## Making the figures

`make datasheet-data` runs C, D and E into build/ and takes about half an hour of one core. It
needs the drawn blocks' GDS from `make layout`. `make datasheet-plots` then redraws Figures 1 to 4
from those runs and from the model records under doc/model where they exist.
