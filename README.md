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
threshold holds within about 2 percent over 0 to 70 C at tt. Each core has its own start node,
which comes up with the supply or is charged in power-down, and which its own core discharges once
it runs.

A replica node VR has its own Cc, with its bottom plates on VSS, and its own diode array with the
same selection. The threshold stage compares VF with VR rather than with a fixed current, so a move
of VDD, which VF and VR see alike, never wakes the host. The stage trips when the current of its
trip device on VF falls below 1/K of the current of an equal device on VR, with K = 10 by the mirror
ratio. A pull-up of about 12 pA on the stage output holds the stage idle whenever the replica
current collapses, as it does when VDD falls faster than the sinks can follow. VR carries a
replica of the impact kick's capacitor and diode, described below, so that VF and VR see the same
capacitance.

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

The macro is also powered down while VDDL is absent, whatever EN was. A sense node in the level
shifter sits on a gate capacitor to VDD, so it comes up high with VDD, and a keeper holds it. While
it is high it holds the EN up-shifter in power-down. A thick-oxide nMOS with its gate on VDDL
clears it once VDDL is up, and a pull-up of about 30 pA from the reference sets it again when VDDL
falls while armed, about 5 ms into the fall. The node between the two WAKE inverters sits on a
gate capacitor to VDDL, so WAKE stays low while VDDL rises. You can therefore bring up VDD and
VDDL in either order, and gate VDDL while VDD stays up. After VDDL returns, the macro arms again
with EN high as it does after any enable.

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
| bobra_reference | weak-inversion beta multiplier on rhigh, CTAT core (VGS over rhigh), a start node for each core, power-down clamps, IPA (1.64 nA, a quarter PTAT), IS (0.73 nA, CTAT) and the pull-up of the VDDL-absent sense (about 30 pA) | no |
| bobra_detector | Cc of four cap_cmim units of 28.9 x 28.9 um with VF on the top plates, park switch | yes |
| bobra_diode_array | 15 cells in segments of 1, 2, 4 and 8, each segment alive on its own node, pass switches to VF for segments 1, 2 and 8, diode header, sink mirror input | yes |
| bobra_threshold | trip pair of 144 diode units on VF and VR, replica mirror load with K = 10, hysteresis leg switched at its source, replica floor, impact kick and its replica on VR, bias hold, starved inverters, wake stretcher | yes |
| bobra_level_shift | up-shifters for EN and RANGE, with both range outputs low in power-down, VDDL-absent sense that holds them in power-down, down-shifter for WAKE held low while VDDL rises | no |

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
| bobra_threshold | 172.8 x 55.2 | trip offset VF - VR, 70 to 150 mV |

## Results

The figures come from a clean-clone run of .ci/run on commit 547e6c4, on 2026-12-23, in which
every configuration under signoff/ ended with SIGNOFF PASS. In that run the supply drop row ran its
10 mismatch samples at tt alone, and its figures at slow and fast come from `signoff sim
signoff/bobra.toml drop` on the same day, which runs the row's 10 samples at each corner. The
clean-clone run on commit c7541c5, in which the row runs at every corner, gave the same figures
for every row, and 0 wakes in all 30 drop samples. The
detector, the diode array and the threshold stage are simulated from their extracted layouts, and
the reference and the level shifter from their schematics with estimated wire loads, so signoff
labels every row "on the schematic". The range ratio gives the least and greatest of 10 mismatch
samples at each corner. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with resistors and
capacitors at their worst, and ff at 3.6 V and 70 C at their best.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.982 | 0.750 | 1.383 |
| High-range threshold, plain run (V/s) | | 9.66 | 7.38 | 13.61 |
| Range ratio, 10 samples | 8 to 12 | 9.29 to 10.79 | 9.24 to 10.84 | 9.47 to 10.69 |
| Low-range threshold of the 10 samples (V/s) | | 0.871 to 1.045 | 0.661 to 0.801 | 1.254 to 1.447 |
| Threshold spread, stretch (V/s) | 0.7 to 1.4 | 0.982 | 0.750 | 1.383 |
| Wakes on enable, on three 0.5 V/s ramps, on three 2 V/s ramps | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 |
| Wakes on three ramps each at 0.6, 1.67, 6 and 16.7 V/s | 0, 3, 0, 3 | 0, 3, 0, 3 | 0, 3, 0, 3 | 0, 3, 0, 3 |
| Right decisions of four impacts over both ranges | 4 | 4 | 4 | 4 |
| Enable to armed (ms) | at most 2 | 0.56 | 0.81 | 0.51 |
| Reference current at enable (percent of final) | at most 1 | 0.00 | 0.00 | 0.17 |
| Armed current (nA) | at most 200 at tt | 41.6 | | |
| Power-down current (nA) | at most 10 at tt | 0.0052 | | |
| Power-down current at 70 C, stretch (nA) | at most 30 | 0.043 | 0.013 | 0.27 |
| Impacts of 1e3, 1e4 and 1e5 V/s that wake, of six | 6 | 6 | 6 | 6 |
| Shortest WAKE pulse of an impact (ms) | at least 5 | 24.9 | 22.6 | 29.2 |
| VDD falls and rises of 0.2 V that wake, at 0, 27 and 70 C | 0 | 0 | 0 | 0 |
| Wakes on a 0.6 V fall of VDD, 3.6 to 3.0 V, 10 samples | 0 | 0 | 0 | 0 |
| Wakes at power-on with EN high and after a dip to 1.5 V | 0 | 0 | 0 | 0 |
| Wakes on a 2 V/s ramp after them | 1 | 1 | 1 | 1 |
| VDD current with VDDL absent (nA) | at most 10 | 0.0060 | 0.00022 | 0.25 |
| Wakes while VDDL returns and at enable, then of a 2 V/s ramp | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Wakes after a 20 ms loss of VDDL while armed, then of a 2 V/s ramp | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Peak of WAKE while VDDL rises in 1 ms (mV) | at most 300 | 0.92 | 4.5 | 0.56 |
| Leakage onto VF, percent of one cell, VF at VDD - 0.1, 0.2, 0.3 V and power-down (ff only) | at most 1 | | | 0.35, 0.29, 0.22, 5e-8 |
| Model threshold against the transistors' (percent) | -15 to 15 | 2.12 | 2.84 | -2.42 |
| Model's own low-range threshold (V/s) | 0.7 to 1.3 at tt | 1.002 | | |
| Counts of d_cosim: high range after one 20 V/s impact, each 1e3 V/s impact on its own range, changes on the wrong range | 1; 1, 1; 0 | 1; 1, 1; 0 | 1; 1, 1; 0 | 1; 1, 1; 0 |
| Counter testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Flow: route violations, setup and hold slack in ns at the slow and fast library corners | 0, at least 0 | 0, 799999.1, 0.125 | | |

The low-range threshold holds within 1.8 percent from 0 to 70 C at tt (crossing runs). The slow and
fast corners keep 50 and 44 percent of slope margin to the 0.5 and 2 V/s test ramps, and 25 and 20
percent to the 0.6 and 1.67 V/s ramps of the margin rows. In the 10 samples of each corner the low-range threshold stays inside the
margin rows' 0.6 to 1.67 V/s. Both stretch rows are met at the locked corners. The crossings of the
transistor corners against the passive corners, which CI does not run, miss the 0.7 to 1.4 V/s
stretch row (doc/corners.md). Over 99 mismatch samples at tt the range ratio stays between 8.94
and 11.06, and every sample of the ramps and margin benches at slow and fast that ran met its rows.
5 of those 220 sample runs stopped with "Timestep too small" and gave no figure (`make mismatch`,
doc/corners.md).

Earlier CI runs lost single runs to "Timestep too small" at a trip, and the ramps bench carries
0.2 pF of pad capacitance at PIE since one of them (doc/failures/timestep-gate-nodes.md). The
d_cosim figures are those of its section below. doc/datasheet.md gathers these figures with the
run that made each.

## Running it

You need the tool `signoff`, ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenSTA, OpenROAD-flow-scripts under FLOW_HOME, Magic, Netgen and KLayout, the IHP SG13G2 kit under
PDK_ROOT and Python 3 with pytest, numpy, scipy and matplotlib (`make test` installs the Python
packages where they are missing). signoff is the project's sign-off and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
signoff/pending, where each open item stands with its reason.

On a fresh machine, this runs the main job, the channel at tt deciding four impacts on both ranges:

    make channel

and this builds the layouts and runs every test, the netlist rules and `signoff run` on each
configuration in signoff/:

    make test

On 8 cores `make test` took 1,717 s in the clean-clone run of .ci/run on commit 547e6c4, with
10,063 s of CPU time (doc/cpu-time.md).

| Target | What it does |
|---|---|
| `make bench BENCH=threshold CORNER=slow` | one bench at one corner, while you design |
| `make layout` | the three drawn blocks from their Magic scripts into build/layout/ |
| `make layout-plots` | the plots under doc/layout/ from the built GDS |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, from corners/crossings.toml |
| `make mismatch` | the range ratio with 100 samples at tt, and the ramps and margin benches with 30 samples at slow and fast |
| `make tolerance` | the threshold and ramps benches at tt without the 10 fF node floor, with the patch in charge form, and in charge form with gmin and abstol at 1e-17 |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/ |
| `make model-records` | the long records on the model under doc/model/ |
| `make cosim` | the counter compiled by Verilator for d_cosim into build/cosim/ |
| `make logic` | the counter's testbench and reset test in Icarus Verilog |
| `make flow` | the counter through the stock OpenROAD flow, into build/flow/ |
| `make noise` | the noise of VF against VR from .noise at the three corners, doc/noise.md |
| `make datasheet-data`, `make datasheet-plots` | the runs behind the datasheet's plots, and the plots under doc/datasheet/ |

`make test` builds the layouts, the model and the co-simulation library before it runs signoff.
`make crossings`, `make mismatch`, `make tolerance`, `make model-records`, `make noise` and the
datasheet targets are not run by CI. doc/corners.md, doc/model/, doc/noise.md and doc/datasheet.md
record their results.

## Benches

The benches under benches/ are plain ngspice decks that include spice/bobra_channel.spice. The
piezo patch is a ramp source behind 25.2 nF and 100 ohm of electrodes and leads, with 100 Gohm of
leakage and the kit's pad clamps from PIE to both rails. The ramps bench also carries 0.2 pF of
pad and route capacitance at PIE (doc/failures/timestep-gate-nodes.md says why). EN and RANGE come from kit inverters on
VDDL, and WAKE drives a kit inverter. A test ramp rises 1.5 V at its slope, returns in 10 ms and
rests 1 s.

| Bench | What it does |
|---|---|
| threshold | bisects the slowest waking ramp on each range to 0.5 percent, each trial from EN low. A trial counts as waking once the trip stage's output has fallen 0.2 V below VDD, after which the wake chain follows unconditionally, so trials end before its fast edges. A trial that ends before both its stop time and the trip ends the bench with an error |
| ramps | enable, three ramps at 0.5 V/s and three at 2 V/s on the low range |
| margin | three ramps at 0.6 and three at 1.67 V/s on the low range, then three at 6 and three at 16.7 V/s on the high range, 20 percent inside the test slopes |
| channel | 0.5 and 2 V/s on the low range, RANGE high while armed, 5 and 20 V/s on the high range |
| startup | enable to armed, from zero current, with both core currents and the sink gate settled |
| supply | power-down current on both ranges, then armed current on both |
| impact | impacts of 1e3, 1e4 and 1e5 V/s that return as fast, on each range |
| rail | a 0.2 V fall and rise of VDD in 10 ms on each range, with the patch still, at 0, 27 and 70 C |
| poweron | VDD rising in 1 ms with EN high, a dip to 1.5 V for 1 ms while armed, then a 2 V/s ramp |
| drop | a 0.6 V fall of VDD in 10 ms, 3.6 to 3.0 V at every corner, on each range, with the patch still and 10 mismatch samples |
| sequence | VDD rising in 1 ms with VDDL absent, then VDDL, then EN and a 2 V/s ramp, then VDDL lost for 20 ms while armed and a 2 V/s ramp after it returns |
| leakage | at the fast corner, the current onto VF from every block but the diodes and sinks against one cell's sink current, one run for each state: armed with VF at VDD - 0.1, 0.2 and 0.3 V, and in power-down |
| cosim | the event counter in ngspice through d_cosim on the channel, after reset one 20 V/s ramp on the high range, then a 1e3 V/s impact on each range with RANGE changed between them |
| detector_cc, diode_array_current, threshold_trip | the rows of the drawn blocks' own configurations |

Every simulation runs with gmin and abstol at 1e-15, reltol at 1e-4, trtol=1, 10 fF from every node
to ground and vntol of 10 uV, set in each configuration. doc/failures/ says why.

The cosim bench runs the event counter in ngspice as a d_cosim instance on the extracted core. Run
`make cosim` before signoff. It compiles rtl/bobra_counter.sv with Verilator through ngspice's
vlnggen script into build/cosim/bobra_counter_cosim.so, which the deck names under $ROOT, the
project's root as signoff gives it. The deck stops when the library is missing. vlnggen orders the
ports of the top module by itself, so rtl/bobra_counter_cosim.sv gathers them into one input and
one output vector. The 1 kHz clock comes from a source with 1 us edges behind 1 kohm, and reset
from a kit inverter on VDDL. The adc_bridges at VDDL/2 pass them, WAKE and RANGE to the counter,
and dac_bridges return both counts. The clock runs without a break over the whole 1.3 s sequence:
reset, enable, a 20 V/s ramp on the high range, then a 1e3 V/s impact on the high range and one on
the low range. The bench also counts the rises of WAKE after enable, and each must have its count.

The bench models the patch as its charge source across 25.2 nF. With the ramp source in series
with the patch, as in the other benches, every clock edge stalled the step for tens of
microseconds, about 20 s of CPU a period at tt, so a run with the clock throughout would have
taken hours (doc/failures/timestep-gate-nodes.md).

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| cosim_count | count_high after the 20 V/s ramp | exactly 1 | 1 | 1 | 1 |
| cosim_fast_high | count_high increment of the 1e3 V/s impact on the high range | exactly 1 | 1 | 1 | 1 |
| cosim_fast_low | count_low increment of the 1e3 V/s impact on the low range | exactly 1 | 1 | 1 | 1 |
| cosim_wrong_range | changes of the other range's count | 0 | 0 | 0 | 0 |
| cosim_uncounted | rises of WAKE without a count | 0 | 0 | 0 | 0 |
| CPU time (s) | | | 216 | 203 | 217 |

These figures come from `signoff sim signoff/bobra.toml cosim --corner CORNER --samples 0` on
2026-12-22. The clean-clone run of .ci/run on the same day gave the same counts.

## Event counter

rtl/bobra_counter.sv counts the impacts that WAKE reports, one count for each range, on a 1 kHz
clock from the host. WAKE and RANGE each pass through a two-flop synchroniser. The debounce moves
its level only after three equal synchronised samples, so a WAKE pulse that spans fewer than three
rising clock edges is never counted, and a low gap that spans fewer than three edges joins two pulses
into one impact. An impact is accepted when the debounced level rises, and RANGE as synchronised at
that edge selects the count. Each count is 8 bits wide and holds at 255. reset_n clears the counter
at once, without a clock, and its release takes effect at the second rising edge after reset_n
rises. A WAKE pulse that is still high at release is a new rising level and counts once.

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
flow/constraint.sdc. `make flow` runs it in build/flow, and the command bench flow runs it in its
own signoff folder. The flow repairs at the slow and fast library corners together. OpenSTA then
times the final netlist with the flow's RC extraction at each corner alone, with every cell and
wire delay derated by 5 percent (0.95 early, 1.05 late). scripts/flow_figures.py reads the router's
violation count and the worst slacks from those reports. The run takes 2 to 3 minutes on one
core.

| Figure | Value | Corner |
|---|---|---|
| logic.failures | 0 | none (RTL) |
| logic.reset_unknowns | 0 | none (RTL) |
| flow.route_violations | 0 | |
| flow.setup_slack_ns | 799999.1 | slow, 1.08 V, 125 C, on the count outputs against 200 us of output delay |
| flow.hold_slack_ns | 0.1246 | fast, 1.32 V, -40 C, synchroniser second stage |
| die | 114.5 x 114.5 um, 25 flip-flops, 122 cells | |

These figures come from `signoff sim signoff/bobra.toml logic` and `signoff sim signoff/bobra.toml
flow` on 2026-12-22, not from a CI run.

## Tools

The project needs `signoff`, which is installed on the machine image and not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.
