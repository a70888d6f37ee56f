# Fast impacts missed

Impacts of 1.5 V at 1e4 and 1e5 V/s that return as fast did not wake the host at any corner on
either range. Only 1e3 V/s woke.

## Cause

At 1e5 V/s VF stays above the trip level for about 15 us. The stage trips when its load pulls A
down, at about 70 pA, but A carries the trip device's drain and its gate-drain capacitance to VF,
near 0.5 pF, so A moved 40 mV in that time. The rise of VF even pushed A up through that
capacitance.

## Attempts

1. 0.3 pF from VF onto the mirror gate RMIRROR. The mirror input absorbed the 30 nA as a current,
   the load drew 3 nA, and A still moved only 0.1 V in 15 us. No wake at 1e5 V/s.
2. 0.1 pF from VF onto a gate KICK held at VSS by a 70 pA sink, driving a 2/2 pull-down on A.
   1e5 V/s woke, but after enable VF climbs from VSS at about 1e5 V/s too, KICK rose to 1.9 V and
   the pull-down beat the trip device, so every enable woke the host.
3. 0.2 pF from VF into a diode-connected 1/4 nMOS on KICK, mirrored 5:1 onto A. The pull-down now
   carries five times the coupled current, which follows the slew of VF. While VF climbs after
   enable that slew is set by the diodes, and the trip device carries 144 diode currents, so it
   holds A high against at most 2.5 percent of that.

## Fix

The third attempt. A review of it found that every fall of VF left KICK near -0.25 V for seconds at
the slow corner, where the diode is off, so an nMOS with gate and drain on VSS now pulls KICK back
up. The impact bench, with six impacts 0.3 s apart, wakes on all six at every corner, with the three
drawn blocks extracted (CI run and crossing runs of 2026-12-22).
