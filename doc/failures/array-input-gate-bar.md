# Gate bar of the sink mirror input

The first DRC run of bobra_diode_array in the kit's KLayout deck found one Metal1 spacing error
(M1.b) at the lower end of the sink mirror input. LVS found one sg13_hv_nmos and one net more in the
layout than in the schematic, and the extra net was the drain at that end.

## Cause

The input was first drawn as one device of ten fingers with gate contacts on one side only. The
kit's generator leaves the fingers' gates apart (conn_gates 0), so the script joined the gate
contacts with its own Metal1 bar and tied every other contact strip to it. The bar ran only as far
as the outer gate contacts, which stop 0.4 um short of the outer contact strips. The strip at the
lower end then sat 0.1 um from the bar, where M1.b asks for 0.18 um, and its finger's drain was open.

The generator's own gate bar (conn_gates 1) is no way out. Where the contact strips carry Metal2, it
draws the Metal2 of the bar 0.105 um from their ends, where M2.b asks for 0.21 um. Magic's DRC flags
this at the end of each of the eleven contact strips of the bare ten-finger device.

## Fix

The Metal1 bar was run the full length of the device, which cleared both checks. The input has
since been redrawn as five devices of two fingers (see Orientation of the sink mirror input). The
script draws their gate bars across both fingers, keeps Metal2 off their contact strips, and ends
each bar where the generator's outer gate contacts end, clear of the outer strips.
