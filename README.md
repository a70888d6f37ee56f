# BOBRA

BOBRA is a strain-rate wake-up macro for IHP SG13G2 on the always-on 3.3 V rail. A piezoelectric
patch drives its input through the patch's own 25.2 nF. The macro raises WAKE, a 1.2 V logic
signal, when the input rises faster than a programmed slope, near 1 V/s or near 10 V/s as the
RANGE pin selects, and it draws about 21 nA while armed.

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
trip device on VF falls below 1/K of the current of an equal device on VR. A stretcher then holds
WAKE high for about 10 ms, so that a short, fast impact is still seen by a 1 kHz counter.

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
| bobra_reference | weak-inversion beta multiplier on rhigh, start-up, power-down clamps, IPA (2.08 nA) and IS (1 nA) |
| bobra_detector | Cc of four cap_cmim units of 28.9 x 28.9 um with VF on the top plates, park switch |
| bobra_diode_array | 15 cells in segments of 1, 2, 4 and 8, each segment alive on its own node behind a pass switch, diode header, sink mirror input |
| bobra_threshold | trip pair on VF and VR, replica mirror load with K = 10, hysteresis, replica floor, starved inverters, wake stretcher |
| bobra_level_shift | up-shifters for EN and RANGE, down-shifter for WAKE |

## Results

All figures come from the schematic with estimated wire loads, run by `signoff sim` on 2026-12-21
with the bench model of the specification. None comes from an extracted layout yet, because no block
is drawn.

| Row | Limit | tt, 3.3 V, 27 C | ss, 3.0 V, 0 C | ff, 3.6 V, 70 C |
|---|---|---|---|---|
| Low-range threshold (V/s) | 0.7 to 1.3 at tt | 0.935 | 0.565 | not run |
| High-range threshold (V/s) | | 9.31 | 5.61 | not run |
| Range ratio, plain run | 8 to 12 | 9.95 | 9.94 | not run |
| Ramps: enable, 0.5 V/s, 2 V/s wakes | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 | 0, 0, 3 |
| Channel, right decisions of four | 4 | 4 | 4 | 4 |
| Enable to armed (ms) | at most 2 | 0.49 | 0.93 | 0.18 |
| Armed current (nA) | at most 200 at tt | 20.6 | | 35.9 |
| Power-down current (nA) | at most 10 at tt | 0.007 | | 0.30 |
| Power-down current at 70 C (nA) | stretch, at most 30 | 0.053 | | 0.30 |
| Fast impacts that wake, of two | 2 | 2 | 2 | |
| VDD steps of 0.2 V that wake, of four | 0 | 0 | | 0 |

The thresholds, ramps, channel and start-up figures at tt, slow and fast were taken before the
last changes to the threshold stage (the replica floor, the drain cut and the gate capacitor). The
CI run of `signoff run` gives the current figures with mismatch, in build/signoff/bobra/.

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
