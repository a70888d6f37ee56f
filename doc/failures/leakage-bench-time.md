# Leakage bench too slow for CI

The leakage bench at the fast corner ran its four states one after another in one deck, and each
took about 15 minutes of CPU time. In the clean-clone CI run of 2026-12-22 the first state alone
took 29 minutes of wall time on a loaded machine, so the bench could pass its limit of 45 minutes.

## Cause

The bench holds VF with a source and has no enable edge, so every state starts from ngspice's
operating point. Newton and gmin stepping fail on it, and ngspice falls back to its transient
operating point, which switches the supplies on within 10 us. That trips the stage, so each run
first spends tens of milliseconds in a stretched WAKE and its release, at small steps. The kick
node then returns from below VSS through its restore diode at a few millivolts, and its capacitor
carries a displacement current onto VF that falls to a few femtoamperes only after about 50 ms.

A start from EN low with an enable edge avoided the trip, but after 40 ms the kick node was still
7 mV below VSS and the stage's share read 59 fA, against 4 fA after the 0.1 s of the old run.
Node sets are not used by the transient operating point, and a supply ramp within it stopped with
NaN on PIE.

## Fix

The state is now a parameter of the deck, and the row runs it with at = {state = [0, 1, 2, 3]}, so
the four states run side by side. The armed states hold VF at VDD - 0.1, 0.2 and 0.3 V, which spans
the rest voltage of VDD - 0.14 V at the fast corner, so the second pass that found the rest voltage
is gone. The power-down state takes the unit sink current from a 10 ms armed run before it, since
the reference is off in power-down. The leakage bench was also listed first among the benches of
signoff/bobra.toml, which did not make its runs start first: signoff starts the runs in the order
of the rows, the locked rows first. Its row leakage_vf is now the first of the project's own rows.
