# Threshold drifts with temperature

The low-range threshold at tt rose from 0.734 V/s at 0 C to 0.865 V/s at 27 C and 1.133 V/s at
70 C (threshold bench, schematic), a spread of 1.54. The slow and fast corners pair that drift with
the passive corners, so they landed at 0.526 and 1.869 V/s, a few percent inside the 0.5 and 2 V/s
test ramps.

## Cause

The threshold follows the discharge current, and that current came from the beta multiplier
alone: n UT ln(8) / R on rhigh. UT rises 0.33 percent a kelvin and rhigh falls 0.23 percent a
kelvin, so the current rose 0.55 percent a kelvin. The sink mirror was checked as a second cause:
its 5 um input against 20 um sinks moves the unit current by only 1.2 percent over 0 to 70 C at tt
(4.79 to 4.85 pA for 0.8 nA in, single-device runs), so it was left as it is.

## Fix

The reference has a second core, a VGS / R loop on rhigh, whose current falls about 0.23 percent a
kelvin because the weak-inversion VGS of an 8/4 nMOS falls faster than rhigh. IPA takes about a
quarter from the beta multiplier and three quarters from this core. The threshold bench at tt then
gives 0.971, 0.975 and 0.961 V/s at 0, 27 and 70 C, and 0.744 and 1.373 V/s at the slow and fast
corners (runs of 2026-12-21 with `signoff sim ... threshold --samples 0`, before the diode array and
threshold stage were drawn). The CTAT core also varies less over process than rhigh does, because
the hv nMOS threshold moves with the resistor at the locked corners. The CTAT core costs about
25 nA of armed current.
