# Macro half-armed while VDDL is absent

With VDD rising in 1 ms and VDDL still at 0 V, as when the 1.2 V rail comes from a regulator on
the 3.3 V rail, the macro came up neither armed nor powered down. The sequence bench at tt gave
EN_HV at 3.3 V, ENB_HV at 0.72 V and 8,235 nA from VDD 20 to 45 ms after VDD rose, against the
10 nA of the power-down row. At slow it drew 803 nA, and while VDDL then rose WAKE reached 0.33 V.

## Cause

Both pull-downs of the EN up-shifter take their gates from the 1.2 V side, EN and its inverse,
and both are at 0 V while VDDL is absent. The cross-coupled latch then has no state. EN_HV came up
with VDD and ENB_HV floated between the rails, so the reference's power-down clamps were half on,
the reference never started, and the devices that ENB_HV gates carried current.

WAKE has a second, smaller fault. WAKELOWB, the node between the down-shifter's thick-oxide
inverter and its core inverter, started at VSS. Only the thick-oxide pMOS lifts it, and only once
VDDL passes that device's threshold, so while VDDL rose the core inverter drove WAKE up.

## Fix

Two attempts, the second of which stands.

1. A VDDL-absent sense ABSENT in the level shifter sits on a pMOS gate to VDD and follows VDD up,
   and its own inverter turns on a keeper that holds it high. An nMOS with its gate on VDDL clears
   it once VDDL is up. While ABSENT was high, a force device with its gate on ABSENT pulled EN_HV
   low, and a series switch in the ENB_HV pull-down kept ENB_HV from being pulled low. It met
   every row of the sequence bench at tt, slow and fast. A deck of the level shifter and the
   reference alone on their schematics, which is not kept, then showed that when VDDL fell while
   armed, the reference's 30 pA took about 1 ms to lift ABSENT through the inverter's switching
   level, and meanwhile the force device pulled EN_HV down against its load. That drew up to
   1.2 uA at ff, 70 C and moved EN_HV by 18 mV.
2. The force device takes its gate from FORCE, ABSENTB inverted once more, which moves only once
   the keeper has taken over. FORCE has a pMOS gate to VDD of its own, so it follows VDD up with
   ABSENT. The same deck then kept EN_HV at VDD until the sense tripped. Meanwhile VDD carried at
   most 330 nA at ff, 70 C, 52 nA of it the armed current and the rest the crowbar current of the
   sense's inverter.

The sense forces the latch into power-down, and the RANGE up-shifter follows ENB_HV. While armed, a
pull-up of about 30 pA from the reference lifts ABSENT once VDDL falls, so the macro also powers
down when VDDL is lost with VDD up. It is off in power-down, where the keeper holds ABSENT.
WAKELOWB sits on a pMOS gate capacitor to VDDL, with the gate on VDDL, so it rises with VDDL
and the core inverter holds WAKE low.

The sequence bench covers both faults at every corner.

| Figure | Before, tt | Before, slow | After, tt | After, slow | After, fast | Row |
|---|---|---|---|---|---|---|
| VDD current with VDDL absent (nA) | 8,235 | 803 | 0.0062 | 0.00023 | 0.25 | at most 10 |
| EN_HV, ENB_HV with VDDL absent (V) | 3.3, 0.72 | 3.0, 0.67 | 0.0, 3.3 | 0.0, 3.0 | 0.0, 3.6 | |
| Peak of WAKE while VDDL rises (V) | 0.044 | 0.332 | 0.00095 | 0.0048 | 0.00069 | at most 0.3 |
| Wakes while VDDL returns and at enable | 0 | 0 | 0 | 0 | 0 | 0 |
| Wakes of the 2 V/s ramp after them | 1 | 1 | 1 | 1 | 1 | exactly 1 |
| Wakes from a 20 ms loss of VDDL while armed to the next ramp | 0 | 0 | 0 | 0 | 0 | 0 |
| Wakes of the 2 V/s ramp after it | 1 | 1 | 1 | 1 | 1 | exactly 1 |
| EN_HV low after VDDL starts to fall (ms) | not printed | not printed | 5.3 | 5.5 | 4.9 | |

The figures after the fix were taken with the first capacitor on WAKELOWB, a 4/4 core pMOS, which
the section Stall on WAKELOWB replaces. The runs were `signoff sim signoff/bobra.toml sequence --corner CORNER --samples 0 --out
build/sim_sequence_CORNER` on 2026-12-23, on the drawn core with the level shifter and the
reference as schematics. The runs before the fix took the same rows and the bench before it
printed the time of EN_HV's fall, on the level shifter and reference of the previous commit, from
a copy of that commit. Before the fix nothing could pull EN_HV low while VDDL was absent, so the
macro stayed armed through a loss of VDDL and those rows passed. After the fix the macro is
powered down about 5 ms after VDDL starts to fall, until VDDL returns with EN high.

The other benches that include the level shifter or the reference met every row after the fix,
in `signoff sim signoff/bobra.toml BENCH --corner CORNER --samples 0` runs of 2026-12-23.

| Bench | Figures, tt | Slow | Fast |
|---|---|---|---|
| poweron: quiet_wakes, ramp_wakes | 0, 1 | 0, 1 | 0, 1 |
| startup: armed_ms, initial_pct | 0.55, 0.00 | 0.80, 0.00 | 0.51, 0.17 |
| supply: powerdown_na, armed_na | 0.0052, 41.59 | 0.00017, 34.34 | 0.27, 53.65 |
| ramps: enable_wakes, slow_wakes, fast_wakes | 0, 0, 3 | not run | not run |
| channel: right | 4 | not run | not run |
| model: threshold_error_pct | 1.06 | not run | not run |
| leakage: vf_pct of states 0 to 3 | not run | not run | 0.35, 0.29, 0.22, 5.1e-8 |

At slow the armed current rose by 38 pA against the previous commit, most of it the sense's
pull-up. The model's error at tt moved from 0.70 percent, which the same command gave on the
previous commit, to 1.06 percent, as its fitted range ratio moved by 0.4 percent and its unit
current by 0.05 percent.

The leakage states gave 0.35, 0.29, 0.22 and 5.1e-8 percent, against 0.41, 0.29 and 0.17 percent
for states 0 to 2 on the previous commit (`--at state=N` runs of the same command on a copy of
it). What moved is the threshold stage's share, either near zero or about 4 fA, the displacement
current of its kick node still settling from the start of the run, as the note "Leakage bench too
slow for CI" describes. In state 0 the operating point now converges by gmin stepping, where it
fell back to ngspice's transient operating point before, and the share fell from 4.1 fA to zero.
In state 2, which falls back in both, it rose from zero to 3.5 fA. The detector's and the array's
shares did not move.

At slow, `signoff sim` prints powerdown_current as not measured, because 0.00017 nA reads to it
as a figure without its prefix. That row holds at tt alone, and the previous commit gave the same
line at slow.

## Stall on WAKELOWB

The first gate capacitor on WAKELOWB was a 4/4 core pMOS with its gate on VDDL. In the clean-clone
CI run of 2026-12-23 the channel bench at slow stopped with "Timestep too small" at 8.144 s,
"trouble with node xchan.xshift.wakelowb", where WAKE falls at the end of the stretch after the
20 V/s impact. The same deck, run by itself, stopped at the same time. With the capacitor left out
it ran through, and so it did with an 8/8 hv pMOS in the same place or with a 10 x 10 um cap_cmim
from VDDL to WAKELOWB, each giving right = 4 (ngspice on the copied deck, 59 to 94 s of CPU).

The 8/8 hv pMOS, gate on VDDL and well, source and drain on WAKELOWB, stands. Its channel is in
accumulation while VDDL rises above WAKELOWB, and its thick oxide leaks nothing through the gate.
`signoff sim signoff/bobra.toml sequence channel --corner tt,slow,fast --samples 0` on
2026-12-23 then met every row: the peak of WAKE while VDDL rises was 0.92, 4.5 and 0.56 mV at tt,
slow and fast, and the channel gave right = 4 at each corner.
