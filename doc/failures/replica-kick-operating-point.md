# Operating point of the trip bench with the replica kick capacitor

With the replica kick capacitor on VR, the trip offset bench of the threshold stage found its
operating point at ff, 3.6 V, 70 C only by ngspice's transient fallback, and signoff noted it. The
fallback left VR at 3.25 V, 0.22 V below rest, and VR was still 7.5 mV short of rest when the ramp
started 20 ms later. tt and slow converged as before.

## Cause

The kit's cap_cmim puts 55 mohm in series with its capacitance, so at DC VR carries an 18 S branch to
a node that leads nowhere, and in this bench VR hangs from a 1/2 um pMOS diode at 5 pA. The same
deck converged with the capacitor taken out, with an ideal 0.2 pF in its place, and with reltol at
1e-3. It did not converge with a nodeset on VR and on the capacitor's inner node, with gmin at 1e-14
or 1e-13, with abstol at 1e-14, with vntol at 1e-4, or with more gmin and source steps (ngspice on
the run's deck, 2026-12-23). In the channel benches VR is parked at VSS before enable, so their
operating points are not affected.

## Fix

The bench starts its ramp 0.2 s after time zero instead of 20 ms, so VR reaches rest from the
fallback's point first. The diode drop at ff reads 126.8 mV again, against 126.5 mV before the
capacitor, and the trip offset did not move (112.79 mV with either start). signoff still notes the
fallback at ff.

## Stop at enable in the supply drop bench

With the first layout of the change, in which EN_HV and ENB_HV ran beside B, mismatch sample 9 of
the supply drop bench at slow stopped at enable with "Timestep too small" on the ESD diode at PIE
(`signoff sim signoff/bobra.toml drop --corner tt,slow,fast --samples 10`, 2026-12-23). The
sample's deck ran through with the threshold stage from before the change, with the replica
capacitor taken out, and with an ideal 0.2 pF in its place. With the final layout, whose VDD
tracks shield B (Wake at enable through the hysteresis switch's gate line), the same command ran
all 30 samples through with no wake. Since the stop came and went with a change of wiring, it is
taken for one more case of the stalls in Timestep too small at a trip, not as fixed.
