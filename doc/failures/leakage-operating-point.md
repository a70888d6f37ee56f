# Leakage bench started from the transient operating point

signoff noted that an operating point of the leakage bench converged only by ngspice's transient
fallback. Run state by state at ff, 3.6 V, 70 C, the armed runs with VF at VDD - 0.2 and 0.3 V and
the armed run before power-down, with VF at VDD - 0.4 V, each logged "Dynamic gmin stepping failed",
"True gmin stepping failed", "source stepping failed" and "Transient op started". The run with VF at
VDD - 0.1 V and the power-down run converged by gmin stepping.

## Cause

The transient fallback ramps the supplies within 10 us. It left the threshold stage tripped (A at
0.23 V, WAKE_HV high), KICK and KICKREPLICA 0.33 V above VSS, HOLD at 0.17 V and the CTAT core not
yet running. Averaged over the last 50 ms of the 0.1 s run, the stage still drove 3.4 fA onto VF
with VF at VDD - 0.2 V. Its share at DC is zero, since VF reaches the stage only at gates and
capacitors, so that current was the displacement current of nodes still settling.

The failure is not tied to one node. ngspice's direct Newton iteration did not converge in 1,000
iterations, and not from a .nodeset of every node at the converged solution either. Gmin stepping
converged or not with the rounding of each run: removing the pad clamps or the unit array, a 1 Tohm
load on KICK, the KLU solver or a different VF each moved which states failed, at 100 and at 300
iterations a step. Where gmin stepping converged, the currents onto VF agreed to four digits between
solvers and iteration limits.

## Fix

The deck allows 2,000 iterations a step (itl1), and gmin stepping then converged in every state and
every trial, with VF from VDD - 0.4 to VDD - 0.03 V. Each run is 10 ms long, averaged over its whole
length, and the deck quits with an error when any ammeter's mean over the first half differs from
the second half by more than 0.01 percent of one cell's sink current. The halves agreed within a few
attoamperes. With the limit set back to 100 iterations, the run with VF at VDD - 0.2 V fell back to
the transient operating point again, and the deck stopped with "current of vthreshold moved by
1.48886 percent of the unit between the halves of the run" (ngspice on the run's deck).

The stage's share is now about -0.01 fA instead of 3.4 fA. With VF at VDD - 0.2 V the figure fell
from 0.29 to 0.23 percent. The four states before took 754 s of CPU time together, and the five
states now take 246 s (`signoff sim signoff/bobra.toml leakage --corner fast --samples 0 --at
state=N`, one run a state, 2026-12-23).
