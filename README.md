# BOBRA

BOBRA is a strain-rate wake-up macro for IHP SG13G2 on the always-on 3.3 V rail. A piezoelectric
patch drives its input through the patch's own 25.2 nF. The macro raises WAKE, a 1.2 V logic
signal, when the input rises faster than a programmed slope, near 1 V/s or near 10 V/s as the
RANGE pin selects, and it draws about 42 nA while armed.

## Design

The input PIE drives the filter node VF through the coupling capacitor Cc of 5.0 pF. VF hangs from
subthreshold pMOS diodes to VDD and is pulled down by nMOS sinks biased from the reference, so at
rest the diodes carry the sink current Ib and VF sits one diode drop below VDD. A rising input takes
Cc x S from the diodes. Once that is close to Ib, VF leaves rest and the threshold stage trips, so
the slope threshold is (1 - 1/K) Ib / Cc. After the ramp the sinks discharge VF slowly, so the time
that VF stays high grows with the slope. This is the diode delay line. A falling input draws its
current from the diodes, so the circuit is a rectifier and the return edge of an impact never wakes.

RANGE changes the number of diode cells on VF, 1 cell on the low range and 10 on the high range,
and leaves the current of each cell alone. The range ratio is set by the cell count and by the
matching of the sinks. The 4-cell segment is drawn and biased for the matching of the others, and
for a later trim or third range, but has no switch to VF.

The discharge bias IPA is a quarter PTAT, from a beta multiplier on rhigh, and three quarters CTAT,
from a second core that holds the weak-inversion VGS of an nMOS across rhigh. The PTAT current
rises about 0.55 percent a kelvin and the CTAT current falls about 0.23 percent a kelvin, so the
threshold holds within 1.5 percent over 0 to 70 C. Each core has its own start node, which comes up
with the supply or is charged in power-down, and which its own core discharges once it runs.

A replica node VR has its own Cc, with its bottom plates on VSS, and its own diode array with the
same selection. The threshold stage compares VF with VR rather than with a fixed current, so a move
of VDD, which VF and VR see alike, never wakes the host. The stage trips when the current of its
trip device on VF falls below 1/K of the current of an equal device on VR, with K = 10 by the mirror
ratio. A pull-up of about 9 pA on the stage output holds the stage idle whenever the replica
current collapses, as it does when VDD falls faster than the sinks can follow.

An impact much faster than the node time constant holds VF above the trip level for only tens of
microseconds, too short for the stage's picoampere load to move its output. A 0.2 pF capacitor
couples the slew of VF into a diode, whose current is mirrored five times onto the stage output,
so such an impact trips the stage within microseconds. While VF climbs after enable, its slew is
set by the diodes, and the trip device then carries far more than the kick. A stretcher holds
WAKE high for 12 to 50 ms over the corners and crossings, so that a short, fast impact is still
seen by a 1 kHz counter.

A bias hold keeps the stage idle while its bias is absent: when the supply comes up with EN
already high, and when VDD returns from a dip. It sits on a gate capacitor to VDD, so the supply's
rise lifts it, and the stage bias empties it within a few milliseconds.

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

In power-down the reference carries no current, the diodes are cut from VDD, VF and VR are parked
at VSS, both range outputs are low and WAKE is held low. On enable VF and VR climb to rest from
below together, where the stage is idle, so enabling never wakes the host.

## Macro ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.3 V | always-on rail, 3.0 to 3.6 V |
| VDDL | supply | 1.2 V | logic rail, 1.08 to 1.32 V |
| VSS | ground | | |
| PIE | input | analog | piezo input, AC-coupled through Cc |
| EN | input | 1.2 V | high arms the macro, low powers it down |
| RANGE | input | 1.2 V | low selects near 1 V/s, high near 10 V/s |
| WAKE | output | 1.2 V | high while VF is above the trip level, and for a stretch of at least 12 ms after |

## Blocks

Each block is one hand-written SPICE file under spice/, with the reason for each size beside the
device. spice/bobra_channel.spice is the top level. It carries the estimated wire loads of the
nets of the two blocks that are not drawn, one group for each. The three drawn blocks bring their
extracted capacitance instead.

| Block | Contents | Drawn |
|---|---|---|
| bobra_reference | weak-inversion beta multiplier on rhigh, CTAT core (VGS over rhigh), a start node for each core, power-down clamps, IPA (1.64 nA, a quarter PTAT) and IS (0.73 nA, CTAT) | no |
| bobra_detector | Cc of four cap_cmim units of 28.9 x 28.9 um with VF on the top plates, park switch | yes |
| bobra_diode_array | 15 cells in segments of 1, 2, 4 and 8, each segment alive on its own node, pass switches to VF for segments 1, 2 and 8, diode header, sink mirror input | yes |
| bobra_threshold | trip pair of 144 diode units on VF and VR, replica mirror load with K = 10, hysteresis, replica floor, impact kick, bias hold, starved inverters, wake stretcher | yes |
| bobra_level_shift | up-shifters for EN and RANGE, with both range outputs low in power-down, down-shifter for WAKE | no |

## Layout

The detector, the diode array and the threshold stage are each drawn by one Magic Tcl script under
layout/, which places the kit's device generators and wires them by hand. `make layout` writes the
GDS into build/layout/. Each drawn block has a configuration of kind analog of its own,
signoff/bobra_detector.toml, signoff/bobra_diode_array.toml and signoff/bobra_threshold.toml, in
which `signoff run` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, the C-only
extraction and one row on the block alone. doc/layout/README.md shows the plots and says how they
were made.

| Block | Size (um) | Row of its own configuration |
|---|---|---|
| bobra_detector | 60.3 x 64.2 | Cc from PIE to VF, 4.4 to 5.7 pF |
| bobra_diode_array | 50.1 x 60.6 | sink current of one cell, 4.5 to 6.5 pA, and the ratio of the range selections, 9.5 to 10.5 |
| bobra_threshold | 172.8 x 54.0 | trip offset VF - VR, 70 to 150 mV |

## Results

All figures come from the clean-clone CI run of `signoff run signoff/bobra.toml` on 2026-12-22. The
detector, the diode array and the threshold stage are simulated from their extracted layouts, and
the reference and the level shifter from their schematics with estimated wire loads, so signoff
labels every row "on the schematic". The range ratio gives the least and greatest of 10 mismatch
samples at each corner. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with resistors and
capacitors at their worst, and ff at 3.6 V and 70 C at their best.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.985 | 0.752 | 1.388 |
| High-range threshold, plain run (V/s) | | 9.70 | 7.41 | 13.66 |
| Range ratio, 10 samples | 8 to 12 | 9.16 to 10.48 | 9.02 to 10.53 | 9.33 to 10.38 |
| Low-range threshold of the 10 samples (V/s) | | 0.896 to 1.068 | 0.675 to 0.818 | 1.263 to 1.494 |
| Threshold spread, stretch (V/s) | 0.7 to 1.4 | 0.985 | 0.752 | 1.388 |
| Wakes on enable, on three 0.5 V/s ramps, on three 2 V/s ramps | 0, 0, 3 | 0, 0, 3 | 0, 0, not measured | 0, 0, 3 |
| Wakes on three ramps each at 0.6, 1.67, 6 and 16.7 V/s | 0, 3, 0, 3 | 0, 3, 0, 3 | 0, 3, 0, 3 | 0, 3, 0, 3 |
| Right decisions of four impacts over both ranges | 4 | 4 | 4 | 4 |
| Enable to armed (ms) | at most 2 | 0.56 | 0.81 | 0.51 |
| Reference current at enable (percent of final) | at most 1 | 0.00 | 0.00 | 0.16 |
| Armed current (nA) | at most 200 at tt | 41.6 | | |
| Power-down current (nA) | at most 10 at tt | 0.0049 | | |
| Power-down current at 70 C, stretch (nA) | at most 30 | 0.041 | 0.012 | 0.26 |
| Impacts of 1e3, 1e4 and 1e5 V/s that wake, of six | 6 | 6 | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | at least 5 | 23.0 | 20.9 | 26.8 |
| VDD falls and rises of 0.2 V that wake, at 0, 27 and 70 C | 0 | 0 | 0 | 0 |
| Wakes at power-on with EN high and after a dip to 1.5 V | 0 | 0 | 0 | 0 |
| Wakes on a 2 V/s ramp after them | 1 | 1 | 1 | 1 |
| Leakage onto VF, percent of one cell (ff only) | at most 1 | | | 0.41, first of four states |

The low-range threshold holds within 1.8 percent from 0 to 70 C at tt (crossing runs). The slow and
fast corners keep 50 and 44 percent of slope margin to the 0.5 and 2 V/s test ramps, and 25 and 20
percent to the 0.6 and 1.67 V/s ramps of the margin rows. In the 10 samples of each corner the low-range threshold stays inside the
margin rows' 0.6 to 1.67 V/s. Both stretch rows are met at the locked corners. The crossings of the
transistor corners against the passive corners, which CI does not run, miss the 0.7 to 1.4 V/s
stretch row (doc/corners.md).

At slow, ngspice stopped with "Timestep too small" at the trip of the third 2 V/s ramp of the ramps
bench, after the first two had woken, so ramps_fast is not measured there. The same deck measured
three of three in the CI run before the WAKE down-shifter got longer devices, which cleared the same
error in the margin bench at slow, and the margin bench at slow wakes on all three 1.67 V/s ramps.
This is on signoff/pending as an open item, together with the rows of the
model, the counter and its flow, which are not built yet, and the other open items.

The leakage bench at the fast corner had finished only the first of its four states, at 0.41
percent, when this was written, so the run's last line is not recorded here. A whole run of the
leakage bench on the drawn core earlier the same day gave 0.41 percent at worst. The bench takes
about 30 minutes of CPU a state, so leakage_vf is on the pending list too. The rows above were all
met in that run except ramps_fast at slow, which was not measured.

## Running it

You need the tool `signoff`, ngspice 45, Magic, Netgen and KLayout, the IHP SG13G2 kit under
PDK_ROOT and Python 3 with pytest, numpy and scipy (`make test` installs the Python packages where
they are missing). signoff is the project's sign-off and its last line is the verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, where each open
item stands with its reason.

On a fresh machine, this runs the main job, the channel at tt deciding four impacts on both ranges:

    make channel

and this builds the layouts and runs every test, the netlist rules and `signoff run` on each
configuration in signoff/:

    make test

| Target | What it does |
|---|---|
| `make bench BENCH=threshold CORNER=slow` | one bench at one corner, while you design |
| `make layout` | the three drawn blocks from their Magic scripts into build/layout/ |
| `make layout-plots` | the plots under doc/layout/ from the built GDS |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, from corners/crossings.toml |
| `make mismatch` | the range ratio with 100 samples at tt, and the ramps and margin benches with 30 samples at slow and fast |
| `make tolerance` | the threshold and ramps benches at tt with gmin and abstol at 1e-17, and without the 10 fF node floor |

The last three are not run by CI. doc/corners.md records their results.

## Benches

The benches under benches/ are plain ngspice decks that include spice/bobra_channel.spice. The
piezo patch is a ramp source behind 25.2 nF and 100 ohm of electrodes and leads, with 100 Gohm of
leakage and the kit's pad clamps from PIE to both rails. EN and RANGE come from kit inverters on
VDDL, and WAKE drives a kit inverter. A test ramp rises 1.5 V at its slope, returns in 10 ms and
rests 1 s.

| Bench | What it does |
|---|---|
| threshold | bisects the slowest waking ramp on each range to 0.5 percent, each trial from EN low. A trial counts as waking once the trip stage's output has fallen 0.2 V below VDD, after which the wake chain follows unconditionally, so trials end before its fast edges |
| ramps | enable, three ramps at 0.5 V/s and three at 2 V/s on the low range |
| margin | three ramps at 0.6 and three at 1.67 V/s on the low range, then three at 6 and three at 16.7 V/s on the high range, 20 percent inside the test slopes |
| channel | 0.5 and 2 V/s on the low range, RANGE high while armed, 5 and 20 V/s on the high range |
| startup | enable to armed, from zero current, with both core currents and the sink gate settled |
| supply | power-down current on both ranges, then armed current on both |
| impact | impacts of 1e3, 1e4 and 1e5 V/s that return as fast, on each range |
| rail | a 0.2 V fall and rise of VDD in 10 ms on each range, with the patch still, at 0, 27 and 70 C |
| poweron | VDD rising in 1 ms with EN high, a dip to 1.5 V for 1 ms while armed, then a 2 V/s ramp |
| leakage | at the fast corner, the current onto VF from every block but the diodes and sinks, armed and in power-down, against one cell's sink current |
| detector_cc, diode_array_current, threshold_trip | the rows of the drawn blocks' own configurations |

Every simulation runs with gmin and abstol at 1e-15, reltol at 1e-4, trtol=1, 10 fF from every node
to ground and vntol of 10 uV, set in each configuration. doc/failures/ says why.

## Tools

The project needs `signoff`, which is installed on the machine image and not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.
