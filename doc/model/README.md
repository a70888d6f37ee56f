# BOBRA channel model

model/bobra_channel.va is a Verilog-A model of the whole channel with the macro's ports. It is
continuous in time and has no events, so OpenVAF compiles it for ngspice. You use it for records
that are too long for the transistors, and it takes its parameters from block runs on the
extracted layout at the corner that you simulate.

## Design

The model keeps the two nodes of the diode delay line, VF and VR, as internal nodes. VF hangs on
the coupling capacitor Cc from PIE, on its other capacitance to VSS and to VDD, on the diodes of
the selected cells from VDD and on their sinks to VSS:

    (Cc + Cf + Cfs) dVF/dt = Cc dPIE/dt + Cfs dVDD/dt + N Iu exp((VDD - VF - Vrest) / (n UT)) - N Iu

VR has the same law with its own Cc to VSS and its own other capacitance. N is 1 on the low range
and 10 on the high range, Iu is the sink current of one cell, n the slope factor of a diode and
Vrest the drop below VDD at which a diode carries one unit. The diode current has a ceiling of
1 uA, which stands for strong inversion while VF climbs after enable, and the sinks fall away as
VF reaches VSS.

The trip device carries exp(-(VF - VR) / (n UT)) of the replica current, and the load is the
replica current over K. The trip state sets while the trip device carries less than the load, and
clears once it carries the hysteresis factor H times the load. Between the two the state holds, as
the stage does while its hysteresis leg is on. The stretch state charges within microseconds while
the stage is tripped and decays with a time constant of the stretch time over ln 2, so WAKE stays
high for the stretch time after the release. WAKE is driven to VDDL or VSS through 2 kohm.

With EN low the diodes and sinks are off, VF and VR are parked at VSS through 10 Mohm, the states
are cleared and WAKE is low. The supply current is the current of the selected diodes on VF and VR
plus a bias current while armed, and 5 pA in power-down.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V rail, feeds the diodes and the bias |
| VDDL | supply | 1.2 V rail, high level of WAKE |
| VSS | ground | |
| PIE | input | piezo input, through Cc onto VF |
| EN | input | high arms the model, low powers it down |
| RANGE | input | low selects 1 cell, high 10 cells |
| WAKE | output | high while tripped and for the stretch time after |

## Parameters

The fitted parameters come from the block runs of the model bench. The others keep the defaults of
the source.

| Parameter | Unit | Meaning | Source |
|---|---|---|---|
| coupling | F | Cc, PIE to VF and VSS to VR | AC run of the extracted detectors, arrays and stage |
| filter_ground, filter_supply | F | other capacitance of VF to VSS and to VDD | same AC run |
| replica_ground, replica_supply | F | other capacitance of VR to VSS and to VDD | same AC run |
| unit_current | A | Iu, sink current of one cell | block run, VF at VDD on the low range |
| slope_factor | | n of a diode | block run, fit of the diode current at five offsets of VF over VR |
| rest_drop | V | VDD - VF where a diode carries Iu | block run, VR at rest and the same fit |
| ratio | | K, replica over trip device current at the trip | block run, exp of the trip offset over n UT |
| hysteresis | | H, trip device current over the load at the release | block run, exp of trip less release offset over n UT |
| stretch_time | s | WAKE high after the release | block run, from the release to the fall of WAKE_HV |
| bias_current | A | armed supply current besides the selected cells | block run, VDD current at rest |
| cells_low, cells_high | | cells on the two ranges | 1 and 10, the design's selection |
| stage_time, charge_time | s | response of the trip and stretch states | 1 us |
| trip_width | | edge of the trip, in ln units of the current ratio | 0.002 |
| powerdown_current | A | supply current in power-down | 5 pA |

## Using the model

`make model` compiles the model into build/model/bobra_channel.osdi. Load it before the circuit in
the control section of your deck, and give the instance a model card with the parameters of your
corner:

    .control
    pre_osdi build/model/bobra_channel.osdi
    .endc
    nchan vdd vddl 0 pie en range wake bobra_model
    .model bobra_model bobra_channel unit_current=5.562e-12 slope_factor=1.682 ...

Each run of the model bench writes model_card.spice with the fitted card into its folder. The
internal nodes are visible as nchan#vf, nchan#vr, nchan#trip and nchan#stretch.

## Parameter runs

The bench `model` of signoff/bobra.toml runs scripts/model_bench.py at each corner. It compiles its
own copy of the model and then simulates, through the corner's models and the extracted netlists:

1. model/blocks.sp, the reference, both arrays and the stage, with EN_HV and RANGE_HV from bench
   sources and VF held by a source at VR plus an offset. VR rests on its own array. The offset steps upward by 20 mV from 0 to 80 mV with the
   stage idle, ramps at 0.2 V/s through the trip, puts VF at VDD for the sink current, and ramps
   down at 0.2 V/s through the release and the stretch. The trip and release are read where A, the
   stage's output, passes 0.2 V below VDD, as the threshold bench decides a wake.
2. model/capacitance.sp, the detectors, arrays and stage with bench bias sources, VF and VR at the
   rest drop, one AC point at 1 kHz on each node.
3. The low-range bisection of benches/threshold.sp on the model, with WAKE in place of A.
4. The same bisection on the transistors.

scripts/model_fit.py holds the fits. The bench prints threshold_error_pct, the model's threshold
against the transistors' in percent, which the specification holds within 15 percent at every
corner, and the fitted parameters as further figures.

Note that the diode steps only go upward. A step down drives the kick node below VSS, and its
restore current then flows onto VF through the kick capacitor.

## Agreement

From `signoff sim signoff/bobra.toml model --corner CORNER --out build/model_model_CORNER` on
2026-12-22, with the CPU time of the whole run:

| Corner | Model (V/s) | Transistors (V/s) | Error (%) | CPU time |
|---|---|---|---|---|
| tt | 0.9919 | 0.9850 | +0.70 | 3 min 55 s |
| slow | 0.7683 | 0.7523 | +2.12 | 3 min 52 s |
| fast | 1.3402 | 1.3879 | -3.44 | 10 min 39 s |

Each run shared the machine's 8 cores with other simulations, which lengthens CPU times. At fast
the block run took 254 s and the transistors' bisection 377 s.

| Fitted at | Iu (pA) | n | Vrest (mV) | K | H | Stretch (ms) | Cc (pF) | Supply (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.562 | 1.682 | 293.4 | 9.82 | 2.55 | 22.0 | 5.041 | 41.5 |
| slow | 4.842 | 1.829 | 404.5 | 8.27 | 2.43 | 18.8 | 5.542 | 34.3 |
| fast | 6.654 | 1.548 | 139.3 | 11.17 | 2.41 | 28.5 | 4.541 | 53.6 |

The model's threshold stays within 3.5 percent of the transistors' at the three corners.

The fault tests/faults/model_range_inverted.patch reads RANGE inverted in the model. The model's
low-range threshold then lies beyond the bisection's bracket and the row fails, at +143 percent at
tt in a patched copy with the final block run. The fault was not run at slow and fast. It is a
fault of the model itself, not of a circuit.

The row model_low holds the model's own low-range threshold at tt to the specification's 0.7 to
1.3 V/s. The agreement row cannot see a slip in a block, because the model takes its parameters
from the same blocks and moves with the transistors. The fault
tests/faults/reference_output_length.patch draws the CTAT output unit of IPA in the reference 4 um
long instead of 8 um. In a patched copy at tt (`signoff sim signoff/bobra.toml model --corner tt
--samples 0`, 2026-12-23) the fitted unit current rose from 5.56 to 9.65 pA and the model's
low-range threshold to 1.706 V/s, against 1.700 V/s on the transistors, so model_threshold stayed
met at +0.35 percent and model_low failed.

## Records

`make model-records` runs model/records.toml through signoff at each corner: the bench
model_records (parameters, both thresholds, WAKE against slope and an hour at rest) and the bench
model_temperature (parameters and both thresholds at 0 to 70 C in 10 K steps, with new block runs
at each temperature). It then writes the tables below from the logs. You must build the layouts
with `make layout` first.

The tables were made on 2026-12-22 by the target's own runs, one at a time,
`make build/model_records_CORNER.log` and `make build/model_temperature_CORNER.log` for each corner,
and then the target's last line,
`python3 scripts/model_records.py collect build/model_records_tt.log build/model_temperature_tt.log ...`
over the six logs. A first whole run of the target was stopped at the block run's stall in the
failures note, and none of its results are kept.

| File | Contents |
|---|---|
| threshold_temperature.csv | both thresholds at each corner's own temperature and at 0 to 70 C |
| parameters.csv | the fitted parameters of each of those runs |
| wake_slope.csv | delay from the ramp's start to WAKE and WAKE's width, for test ramps from 1.02 times each range's threshold to 1e5 V/s |
| rest_supply_steps.csv | an hour of the bench patch at rest, VDD stepping in 1 ms each minute to a seeded level inside 3.0 to 3.6 V |

| Corner | Low range at 0 C (V/s) | Low range at 70 C (V/s) | WAKE width at 1e5 V/s, low range (ms) | Wakes in the hour | Largest VF - VR in the hour (mV) |
|---|---|---|---|---|---|
| tt | 0.999 | 0.958 | 31.5 | 0 | 3.4 |
| slow | 0.768 | 0.750 | 28.3 | 0 | 3.9 |
| fast | 1.393 | 1.340 | 37.8 | 0 | 4.4 |

The trip offsets of the block runs are 91 to 110 mV at the corners, far above the largest VF - VR
of the hour. Over 0 to 70 C the model's low-range threshold falls 4.1 percent at tt, 2.4 percent
at slow and 3.8 percent at fast.

## What the model leaves out

The model has no reference start-up, so it arms within microseconds of EN rather than within the
0.5 ms of the transistors. It has no impact kick, because its trip state reacts within
microseconds. It has no replica floor and no bias hold, which keep the transistor stage idle at
power-on and while VDD falls faster than the sinks follow. On a supply step its trip rests on VF and
VR alone, which move nearly alike, so its supply record does not stand for those guards. It takes the other capacitance of VF on the low range for both ranges, and it has no mismatch
and no leakage onto VF.
