# BOBRA benches and make targets

The benches under benches/ are plain ngspice decks that include spice/bobra_channel.spice. signoff
runs them for the rows of signoff/bobra.toml, and you run one yourself with `make bench
BENCH=NAME CORNER=CORNER`. This page lists what each bench does, how a bench scores WAKE, and the
make targets beside `make channel` and `make test`.

## Test fixture

The piezo patch is a ramp source behind 25.2 nF and 100 ohm of electrodes and leads, with 100 Gohm
of leakage and the kit's pad clamps diodevdd_2kv and diodevss_2kv from PIE to both rails. The ramps
bench also carries 0.2 pF of pad and route capacitance at PIE, since without it ngspice stopped
with "Timestep too small" at a trip of that bench at the slow corner (design failure Timestep too
small at a trip). EN and RANGE come from kit inverters on VDDL, and WAKE drives a
kit inverter. The ramps bench gives each of EN, RANGE and WAKE 20 fF of route as well, for the same
reason on the whole extracted macro. A test ramp rises 1.5 V at its slope, returns in 10 ms and rests 1 s. EN rises at
1 ms in every bench that enables the macro.

Every simulation runs with gmin and abstol at 1e-15, reltol at 1e-4, trtol=1, 10 fF from every node
to ground and vntol of 10 uV, set in each configuration. The design failures under doc/failures/
say why.

## How a bench scores WAKE

Each bench that scores wakes splits its run into windows. The first starts at the EN edge, and each
later one at a ramp, an impact, a supply step or a RANGE change, and ends where the next begins.
benches/wake_windows.inc, which these benches include after their transient, counts in each window
the rises of WAKE through VDDL/2 and reads whether WAKE is still high at the window's end.

| Window | Scored as a wake |
|---|---|
| must stay quiet | each rise, and one more if WAKE is still high at the end |
| must wake | exactly one rise, with WAKE low again at the end |

A WAKE that sticks high therefore fails both kinds of row. The drop, ramps and margin benches,
which run with mismatch samples, also print vf_vr_end_mv, VF - VR at the end of the run, an analog
figure beside their counts that lets signoff see that the samples differ. The model bench runs its
own copy of the threshold bench and gives the include its path there. The planted fault wake_latched, a keeper
that latches WAKE high, must fail the channel's function_typ row. The threshold bench stops each
trial at the trip and not at WAKE, so it ends with an error when a trial trips or wakes before its
ramp starts.

## Benches

| Bench | What it does |
|---|---|
| threshold | bisects the slowest waking ramp on each range to 0.5 percent, each trial from EN low. A trial counts as waking once the trip stage's output has fallen 0.2 V below VDD, after which the wake chain follows unconditionally, so trials end before its fast edges. A trial that ends before both its stop time and the trip, or trips or wakes before its ramp, ends the bench with an error |
| ramps | enable, three ramps at 0.5 V/s and three at 2 V/s on the low range |
| margin | three ramps at 0.6 and three at 1.67 V/s on the low range, RANGE high 0.5 s before the high range, then three at 6 and three at 16.7 V/s, 20 percent inside the test slopes |
| channel | enable and 0.5 V/s, then 2 V/s on the low range, RANGE high, 5 and 20 V/s on the high range, RANGE low again, each RANGE change followed by 1 s with the patch still |
| startup | enable to armed, from zero current, with both core currents and the sink gate settled |
| supply | power-down current on both ranges, then armed current on both |
| impact | a 0.05 V and a 0.3 V impact at 1e4 V/s from rest, then impacts of 1.5 V at 1e3, 1e4 and 1e5 V/s that return as fast, on each range, with RANGE changed between the ranges |
| rail | a 0.2 V fall and rise of VDD in 10 ms on each range, RANGE changed between them, with the patch still, at 0, 27 and 70 C |
| drop | a 0.6 V fall of VDD in 10 ms, 3.6 to 3.0 V at every corner, on each range, RANGE changed between them, with the patch still and 10 mismatch samples. The deck sets VDD itself, and `signoff sim` of it over several corners with `--samples 0` stops with "the deck of bench drop never uses {vdd}", so run it one corner at a time or with its samples |
| poweron | VDD rising in 1 ms with EN high, a dip to 1.5 V for 1 ms while armed, then a 2 V/s ramp |
| sequence | VDD rising in 1 ms with VDDL absent, then VDDL, then EN and a 2 V/s ramp, then VDDL lost for 20 ms while armed and a 2 V/s ramp after it returns |
| leakage | at the fast corner, the current onto VF from every block but the diodes and sinks against one cell's sink current, one run for each state: armed with VF at VDD - 0.03, 0.1, 0.2 and 0.3 V, and in power-down. Each run starts from its DC operating point and stops with an error when its currents are not settled |
| cosim | the event counter in ngspice through d_cosim on the channel, after reset one 20 V/s ramp on the high range, then a 1e3 V/s impact on each range with RANGE changed between them |
| step | the smallest impact and the smallest step at 1e4 V/s that wake, each bisected to 1 percent, and the longest WAKE, after a 1.5 V falling impact. It has no row and feeds the datasheet |
| range_toggle | enable with RANGE high and the patch still, then four RANGE changes 40 ms apart while armed, in 0.24 s. It is the row of the whole macro's own configuration, signoff/bobra_channel.toml, and decides the keep-out of the logic lines |
| detector_cc, diode_array_current, threshold_trip, reference_current, level_shift_absent | the rows of the drawn blocks' own configurations |
| datasheet_impact | one impact and WAKE delay against slope at tt, run by `make datasheet-data` outside signoff |
| noise | the noise of VF against VR at rest, run by `make noise` outside signoff |

## Co-simulation

The cosim bench runs the event counter in ngspice as a d_cosim instance on the extracted core. Run
`make cosim` before signoff, which `make test` does. It compiles rtl/bobra_counter.sv with
Verilator through ngspice's vlnggen script into build/cosim/bobra_counter_cosim.so, which the deck
names under $ROOT, the project's root as signoff gives it. The deck stops when the library is
missing. vlnggen orders the ports of the top module by itself, so rtl/bobra_counter_cosim.sv
gathers them into one input and one output vector. The 1 kHz clock comes from a source with 1 us
edges behind 1 kohm, and reset from a kit inverter on VDDL. The adc_bridges at VDDL/2 pass them,
WAKE and RANGE to the counter, and dac_bridges return both counts. The clock runs without a break
over the whole 1.3 s sequence. The bench also counts the rises of WAKE after enable, and each must
have its count.

The bench models the patch as its charge source across 25.2 nF. With the ramp source in series
with the patch, as in the other benches, every clock edge stalled the step for tens of
microseconds, about 20 s of CPU a period at tt, so a run with the clock throughout would have
taken hours.

## Make targets

| Target | What it does |
|---|---|
| `make channel` | the main job, the channel at tt, after building the layouts |
| `make test` | the layouts, the model and the co-simulation library, then `signoff run` on each configuration in signoff/ and the unit tests |
| `make bench BENCH=threshold CORNER=slow` | one bench at one corner, while you design |
| `make layout` | the drawn blocks from their Magic scripts into build/layout/ |
| `make layout-plots` | the plots under doc/layout/ from the built GDS |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, from corners/crossings.toml |
| `make mismatch` | the range ratio with 100 samples at tt, and the ramps and margin benches with 30 samples at slow and fast |
| `make tolerance` | the threshold and ramps benches at tt without the 10 fF node floor, with the patch in charge form, and in charge form with gmin and abstol at 1e-17 |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/ |
| `make model-records` | the long records on the model under doc/model/ |
| `make cosim` | the counter compiled by Verilator for d_cosim into build/cosim/ |
| `make logic` | the counter's testbench and reset test in Icarus Verilog |
| `make flow` | the counter through the stock OpenROAD flow, into build/flow/ |
| `make noise` | the noise of VF against VR from .noise at the three corners |
| `make datasheet-data`, `make datasheet-plots` | the runs behind the datasheet's plots, and the plots under doc/datasheet/ |
| `make results-tables RUN=... COMMIT=... DATE=...` | the results table of README and of the datasheet from one signoff run, by scripts/results_tables.py |

CI runs `make channel` and `make test`. The other long targets are not run by CI. Their results
are recorded in the datasheet, in Corners, crossings and mismatch, in Noise of VF against VR and
under doc/model/.
