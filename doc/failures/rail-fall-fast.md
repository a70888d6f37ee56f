# Supply fall trips the stage at the fast corner

With the replica path in place, a 0.2 V fall of VDD in 10 ms still woke the host at ff, 3.6 V,
70 C on the low range (rail bench, schematic).

## Cause

At that corner VDD - VF at rest is only 0.155 V. The sinks pull VF and VR down at about 1.8 V/s
while VDD falls at 20 V/s, so both diode currents and both trip-pair currents collapse towards
leakage. The load on A is a mirror of the replica current, and its gate node discharges on that
collapsing current, so it lags. Probed currents showed the load at 49 pA against 44 pA in the trip
device, and A fell.

## Fix

A pull-up of 20 pA from PBIAS on A, later cut to about 9 pA when the trip pair grew to 144 units. A live replica carries 0.5 nA or more and overrides it, so the
threshold moves by a few percent. A collapsed replica cannot, so the stage stays idle. The rail
bench (rows rail_fall_quiet and rail_rise_quiet) covers it at every corner.
