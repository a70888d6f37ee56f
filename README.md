# BOBRA

BOBRA is a strain-rate wake-up macro for IHP SG13G2 on the always-on 3.3 V rail. A piezoelectric
patch drives its input through the patch's own 25.2 nF. The macro raises WAKE, a 1.2 V logic
signal, when the input rises faster than a programmed slope, near 1 V/s or near 10 V/s as the
RANGE pin selects, and it draws about 19 nA while armed.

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
matching of the sinks.

A replica node VR has its own Cc, with its bottom plates on VSS, and its own diode array with the
same selection. The threshold stage compares VF with VR rather than with a fixed current, so a move
of VDD, which VF and VR see alike, never wakes the host. The stage trips when the current of its
trip device on VF falls below 1/K of the current of an equal device on VR, with K = 10 by the mirror
ratio. A pull-up of about 9 pA on the stage output holds the stage idle whenever the replica
current collapses, as it does when VDD falls faster than the sinks can follow. A stretcher then
holds WAKE high for about 10 ms, so that a short, fast impact is still seen by a 1 kHz counter.

    PIE --||-- VF ---------------------+------------------------------+
          Cc   |                       |                              |
          bobra_detector     bobra_diode_array (1 or 10 cells)   bobra_threshold
                                       ^ IPA                     VF against VR, K = 10,
    VSS --||-- VR ---------------------+-------------------------    stretcher -> WAKE_HV
          Cc   bobra_detector  bobra_diode_array (replica)            ^ IS       |
                                       ^ IPA                          |          |
    EN, RANGE (1.2 V) -> bobra_level_shift -> EN_HV, RANGE_HV -> bobra_reference |
    WAKE (1.2 V) <----- bobra_level_shift <--------------------------------------+

In power-down the reference carries no current, the diodes are cut from VDD, VF and VR are parked
at VSS and WAKE is held low. On enable VF and VR climb to rest from below together, where the stage
is idle, so enabling never wakes the host.

## Macro ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.3 V | always-on rail, 3.0 to 3.6 V |
| VDDL | supply | 1.2 V | logic rail, 1.08 to 1.32 V |
| VSS | ground | | |
| PIE | input | analog | piezo input, AC-coupled through Cc |
| EN | input | 1.2 V | high arms the macro, low powers it down |
| RANGE | input | 1.2 V | low selects near 1 V/s, high near 10 V/s |
| WAKE | output | 1.2 V | high while VF is above the trip level, and about 10 ms after |

## Blocks

Each block is one hand-written SPICE file under spice/, with the reason for each size beside the
device. spice/bobra_channel.spice is the top level and carries the estimated wire loads of the
nets between blocks, one group for each leaf.

| Block | Contents |
|---|---|
| bobra_reference | weak-inversion beta multiplier on rhigh, start-up, power-down clamps, IPA (1.6 nA) and IS (0.9 nA) |
| bobra_detector | Cc of four cap_cmim units of 28.9 x 28.9 um with VF on the top plates, park switch |
| bobra_diode_array | 15 cells in segments of 1, 2, 4 and 8, each segment alive on its own node behind a pass switch, diode header, sink mirror input |
| bobra_threshold | trip pair of 144 diode units on VF and VR, replica mirror load with K = 10, hysteresis, replica floor, starved inverters, wake stretcher |
| bobra_level_shift | up-shifters for EN and RANGE, down-shifter for WAKE |

## Results

All figures come from the clean-clone CI run of `signoff run signoff/bobra.toml` on 2026-12-21, on
the schematic with estimated wire loads and the bench model below. None comes from an extracted
layout, because no block is drawn yet. The range ratio gives the least and greatest of 10 mismatch
samples at each corner. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with resistors and
capacitors at their worst, and ff at 3.6 V and 70 C at their best.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.865 | 0.526 | 1.869 |
| High-range threshold, plain run (V/s) | | 8.68 | 5.23 | 17.6 |
| Range ratio, 10 samples | 8 to 12 | 9.38 to 10.38 | 9.20 to 10.28 | 8.94 to 9.66 |
| Threshold spread, stretch (V/s) | 0.7 to 1.4 | 0.865 | 0.526, missed | 1.869, missed |
| Wakes on enable, on three 0.5 V/s ramps, on three 2 V/s ramps | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 |
| Right decisions of four impacts over both ranges | 4 | 4 | 4 | 4 |
| Enable to armed (ms) | at most 2 | 0.49 | 0.93 | 0.13 |
| Reference current at enable (percent of final) | at most 1 | 0.00 | 0.00 | 0.15 |
| Armed current (nA) | at most 200 at tt | 19.1 | | |
| Power-down current (nA) | at most 10 at tt | 0.0075 | | |
| Power-down current at 70 C, stretch (nA) | at most 30 | 0.055 | 0.016 | 0.40 |
| Fast impacts that wake, of two | 2 | 2 | 2 | 2 |
| Shortest WAKE pulse of a fast impact (ms) | at least 5 | 13.6 | 15.2 | 10.6 |
| VDD falls and rises of 0.2 V that wake, of four | 0 | 0 | 0 | 0 |

The low-range threshold is centred so that the 0.5 V/s ramps at ss and the 2 V/s ramps at ff each
keep about 6 percent. That margin is thin, and the stretch row misses at both extremes. The
temperature coefficient of rhigh and the corners of cmim set most of the spread, and the production
trim of the discharge bias is where it is meant to close.

The last line of that run was SIGNOFF OPEN. Every failure is on signoff/pending: the rows of the
model, the counter and its flow, which are not built yet.

## Running it

You need the tool `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT and Python 3 with pytest.
signoff is the project's sign-off and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on signoff/pending, where each open item stands with its
reason.

On a fresh machine, this runs the main job, the channel at tt deciding four impacts on both ranges:

    make channel

and this runs every test, the netlist rules and `signoff run` on each configuration in signoff/:

    make test

`make bench BENCH=threshold CORNER=slow` runs one bench at one corner while you design.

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
| channel | 0.5 and 2 V/s on the low range, RANGE high while armed, 5 and 20 V/s on the high range |
| startup | enable to armed, from zero current |
| supply | power-down current on both ranges, then armed current on both |
| impact | a 1000 V/s impact that returns as fast, on each range |
| rail | a 0.2 V fall and rise of VDD in 10 ms on each range, with the patch still |

Every simulation runs with gmin and abstol at 1e-15, trtol=1, 10 fF from every node to ground and
vntol of 10 uV, set in signoff/bobra.toml. doc/failures/ says why. No bench has yet been run again
with gmin and abstol lower still, so that check is open.
