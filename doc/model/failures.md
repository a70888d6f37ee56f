# Model failures

Four faults of the model and its parameter runs, each with its cause and fix.

## Trip latch stalled ngspice

The first trip state was a Schmitt trigger: its target was a tanh of the margin, and the margin held
the hysteresis term of the state itself. The WAKE record stopped with "Timestep too small" on node
nchan#TRIP at trips and releases, at several slopes and at widths of 0.02 to 0.1 ln units. The loop
gives the state two stable solutions for the same VF and VR, which is the likely cause. The state
now relaxes under a set rate and a clear rate that depend on VF - VR alone, so its equation is
linear in the state and has no loop. The WAKE record has run without a stall since.

## Wide trip edge lowered the threshold

With the set and clear rates, a trip edge of 0.02 ln units gave a low-range threshold 3 percent
under that of an edge of 0.002 at tt. A set rate only a few edges short of the trip still charges
the state over the seconds of a slow ramp, so the state tripped before the margin reached zero. The
edge is now 0.002, where halving it moved the threshold by less than 0.01 percent.

## Diode steps downward carried the kick current

In a first block run VF stepped down from VDD through the diode points. The diode current came out
about 0.1 pA above the exponential at 160 mV over VR, where the law gives about 0.13 pA. Each step
down drives the kick node below VSS, and the restore device's current then flows onto VF through
the 0.2 pF kick capacitor, which is the likely cause. The diode points now step upward from rest
only, and their log falls by the same 0.45 to 0.48 for every 20 mV at tt.

## Block run stopped at the trip through the level shifter

The block run first drove EN and RANGE through the level shifter from kit inverters, as the benches
do. In the temperature record at slow and 20 C, ngspice stopped with "Timestep too small" on
ENB_HV at the stage's trip. The block run now drives EN_HV, ENB_HV, RANGE_HV and RANGEB_HV from
bench sources and loads WAKE_HV with the down-shifter's input devices, and the same corner and
temperature then ran through.
