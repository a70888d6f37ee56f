# Layouts

Each drawn block is one Magic Tcl script under layout/. The script places the kit's device
generators and wires them with painted metal and vias, then writes build/layout/CELL.gds. Run
every script with

    make layout

and the plots on this page with

    make layout-plots

which runs `$PYTHON_EXE doc/layout/plot_layout.py CELL` for each script. The plot shows the
diffusion, poly, metal, MIM and label layers in the kit's KLayout colours, and hides cuts, implants
and markers. Neither GDS nor extraction output is committed.

## bobra_detector

![bobra_detector layout](bobra_detector.png)

bobra_detector, 60.30 x 64.15 um (3868 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_detector` from the GDS that `make layout` writes.

The coupling capacitor Cc is a 2 x 2 square of cap_cmim units of 28.9 x 28.9 um. VF is on the top
plates (TopMetal1), which are joined by a 6 x 6 um patch at the centre of the square, so every unit
meets VF at its inner corner. A strap runs down the gap between the lower units to a via stack and
on Metal2 to the drain of the park switch. PIE is on the bottom plates, joined into one Metal5
plane, which lies under the VF strap inside the array and keeps it off the substrate. The park
switch lies below the array inside its own substrate ring, and its source is tied to that ring.

| Port | Layer | Place |
|---|---|---|
| PIE | Metal5 | left edge of the plane |
| VF | TopMetal1 | lower end of the strap, over the via stack |
| VSS | Metal1 | right end of the substrate ring |
| ENB_HV | Metal2 | tab below the middle of the gate |

signoff/bobra_detector.toml signs the block off on its own. The capacitances below come from
benches/detector_cc.sp, an AC analysis at 1 kHz of the Magic extraction (capacitance only) with
every port on its own source, VF at VDD - 0.6 V and the park switch off. The VF to VSS figure
holds the wiring and the drain junction of the park switch, and is printed for the model.

| Figure | tt | slow | fast |
|---|---|---|---|
| Cc, PIE to VF (pF), row 4.4 to 5.7 | 5.041 | 5.542 | 4.541 |
| VF to VSS (fF) | 9.46 | 9.47 | 9.46 |
| VF to ENB_HV (fF) | 0.210 | 0.211 | 0.210 |

The kit's KLayout deck finds no error and netgen matches the extraction to spice/bobra_detector.spice.
The planted fault tests/faults/detector_plates_swapped.patch trades the names of the PIE and VF
labels, which LVS catches. Magic's own full DRC, which is not the sign-off deck, reports MIM.e
("MiM cap spacing to unrelated metal6") where the centre patch and the strap cross the gaps between
units, although that TopMetal1 is VF itself.

## bobra_diode_array

![bobra_diode_array layout](bobra_diode_array.png)

bobra_diode_array, 50.39 x 60.62 um (3055 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_diode_array` from the GDS that `make layout` writes.

The fifteen cells form one column of rows at a 3 um pitch. Each row holds a sink (2/20 um hv nMOS)
on the right and its diode (1/2 um hv pMOS) on the left, and a dummy row, shorted to VSS and VDIODE,
closes each end. The 1-cell segment is in the middle row, and the segments of 2, 4 and 8 cells are
mirrored about it, so every segment has its centroid there. From the bottom, the rows are dummy, 8,
4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8, dummy. A Metal2 wire in each row joins the diode's drain to
the sink's drain and drops onto the Metal3 trunk of its segment. The trunks run up between the well
and the sinks to four rows above the column, where each segment meets its select switch on the left
and its clamp on the right. The SEG1 trunk starts at the middle row, so the node that the low range
puts on VF is the shortest.

The diodes and the select switches share one n-well inside a ring of ties to VDIODE, so in
power-down, when VDIODE is clamped to VSS, their junctions on VF and the segment nodes have no
reverse bias. The well is an inverted L, narrow beside the diode column and as wide as the 10 um
select switches at the top. The ring's right side runs 0.66 um from every diode drain, so each
segment node has a tie close by when a fast impact lifts it above VDIODE. The VDIODE strap along the
diode sources runs down to the ring's bottom side. The header keeps its body on VDD in a small well
of its own in the notch of the L, 1.8 um from the VDIODE well, with ties to VDD on three sides. Its
drain wire leaves on the open side and crosses the VDIODE ring to the strap. VF is a short Metal2
strap at the left ends of the select switches. The sink
mirror input is five devices of two 10/5 um fingers, stacked beside the sinks in their orientation,
and a Metal2 line between them carries IPA to both gate strips of every sink. The nMOS devices lie
inside a ring of substrate ties to VSS, with a second tie column between the sinks and the mirror
input. The IPA and VDIODE clamps lie above the mirror input. ENB_HV runs on a Metal4 bus along the top,
and VDIODE on a second Metal4 line to its clamp.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal1 | left side of the header well's ties |
| VSS | Metal1 | bottom of the substrate tie ring, below the sinks |
| VF | Metal2 | strap at the left ends of the select switches |
| IPA | Metal2 | line between the sinks and the mirror input |
| ENB_HV | Metal4 | bus along the top edge |
| RANGE_HV | Metal3 | line over the select switches to the top edge |
| RANGEB_HV | Metal3 | line over the select switches to the top edge |

signoff/bobra_diode_array.toml signs the block off on its own. The figures below come from
benches/diode_array_current.sp on the Magic extraction (capacitance only), with 0.9 nA into IPA. The
currents are transient averages with VF held at VDD, where the selected diodes carry nothing, so the
VF current is that of the sinks. The VF current 0.2 V below VDD and the diode current there are
printed for the model. At the fast corner rest lies less than 0.2 V below VDD, so the diode carries
more than the sink at that point. The capacitance on VF comes from an AC run at 1 kHz of the same deck
with VF 0.3 V below VDD. It is the charge into the port sources, so it holds the devices and the
wiring of the selected segments and leaves out the 10 fF floor of every node.

| Figure | tt | slow | fast |
|---|---|---|---|
| Sink current of the 1-cell segment (pA), row 4.5 to 6.5 | 5.489 | 5.356 | 5.759 |
| Range ratio, row 9.5 to 10.5 | 9.989 | 9.993 | 9.856 |
| VF current 0.2 V below VDD, low range (pA) | 4.857 | 5.307 | -17.95 |
| Diode current there (pA) | 0.632 | 0.049 | 23.71 |
| Capacitance on VF, low range (fF) | 32.3 | 31.8 | 32.8 |
| Capacitance on VF, high range (fF) | 116.2 | 115.7 | 115.0 |
| Capacitance on VF to VSS alone, low range (fF) | 2.95 | 3.00 | 2.90 |
| Capacitance on VF to VSS alone, high range (fF) | 15.5 | 16.0 | 14.9 |

The schematic gives the same currents within 0.01 percent, and 26 and 91 fF on VF on the two
ranges. The wiring thus adds about 6 fF on the low range and 25 fF on the high range, where the
channel carried an estimate of 30 fF. The range ratio is lowest at the fast corner, 9.86, on the
schematic as on the layout.

Magic extracts this wiring capacitance on VF, the segment nodes and IPA, the same at every corner:

| Net | Total (fF) | To VSS (fF) |
|---|---|---|
| VF | 0.66 | 0.13 |
| SEG1 | 7.03 | 1.24 |
| SEG2 | 12.96 | 1.35 |
| SEG4 | 18.92 | 1.79 |
| SEG8 | 23.16 | 3.43 |
| VDIODE | 35.5 | 4.55 |
| IPA | 166.7 | 163.5 |

Coupling between the segment nodes makes up 40 to 70 percent of each segment's total. It is largest
between neighbouring trunks (SEG4 to SEG8 7.1 fF, SEG2 to SEG4 4.5 fF, SEG1 to SEG2 3.1 fF). Most of
the rest couples each segment to VDIODE, whose ring and strap lie beside the trunks and the diode
drains (SEG8 9.2 fF). Of the 0.66 fF on VF, 0.34 fF couples to VDIODE.

The kit's KLayout deck finds no error and netgen matches the extraction to
spice/bobra_diode_array.spice, with the shorted dummies dropped. The planted fault
tests/faults/header_always_on.patch drops the header's gate strap onto its drain wire.

## bobra_threshold

![bobra_threshold layout](bobra_threshold.png)

bobra_threshold, 172.80 x 55.22 um (9542 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_threshold` from the GDS that `make layout` writes.

The trip pair lies along the top. The trip and replica devices (12 fingers of 12/2 um each) share
one diffusion of 26 fingers, with a dummy on VDD at each end. Fingers come in pairs that share a
drain, in the order trip, replica, replica, trip, and so on, so both devices have their centroid at
the middle. VF runs on a Metal3 bus along the upper gate contacts of the trip fingers and VR on a
matching bus along the lower gate contacts of the replica fingers, so the two gate nets are the same
length and mirror each other about the pair. Three Metal3 lines across the middle of the fingers
collect the DTRIP and DREPLICA drains and the VDD sources. The kick capacitor (cap_cmim, 11.5 x 11.5
um) sits right of the pair with VF on its top plate (TopMetal1), reached by a via stack at the right
end of the VF bus. KICK leaves the bottom plate on a Metal4 trunk. The replica kick capacitor, the
same cell with VR on its top plate, sits 18 um further right at the same height, so that VR sees the
same 0.2 pF as VF. The VR bus runs on to its via stack, and VR climbs on TopMetal1 to the height of
the VF strap. Its stack lies 0.5 um further from the bottom plate than the VF stack, for the
TopMetal1 spacing. KICKREPLICA leaves the bottom plate on a Metal4 line as KICK does.

Below the pair are four rows of devices, each facing a channel of Metal3 tracks, one track for each
net. Every terminal off the supplies drops on Metal2 to its track, and a Metal4 trunk in the column
at the left edge joins the tracks of a net across the channels. The top row holds the cut switches,
the A clamp, the A capacitor, the first inverter's pMOS, the 1/100 um floor and the PBIAS diode with
its clamp, in the pair's n-well. Then come the replica mirror row, the bias row, and at the bottom
the wake chain with its pMOS part in a second n-well and its nMOS part to the right. The devices on
X sit where the two parts meet, so X stays short. The bias hold lies in the wake chain too. Its 4/4
um capacitor and the 0.5/20 um pull-up of HOLDB start the pMOS part, its pull-ups on Z and X sit
beside the other devices on those nodes, and its nMOS devices follow the output inverter in the nMOS
part. HOLD and HOLDB have tracks in the lower channel alone. The kick restore device sits beside the
kick diode at the right end, followed by the dummy pull device of the replica kick. The restore and
diode replicas end the bias row, so KICKREPLICA has a track in each half of channel 2, and its Metal4
line from the capacitor drops onto both. In the replica mirror row the ten fingers of the mirror
input, the load, the hysteresis unit and its switch (all 1/10 um) share one diffusion, with a dummy
on VSS at each end. The load and the hysteresis unit share their drain on A, and the unit and its
switch share LEG, which needs no track. Six input fingers lie left of the load and four right of
the switch. The switch's gate reaches B in the upper half of channel 1. The bias input (10 fingers
of 1/10 um) starts the bias row.

Each n-well has a VDD tie rail along its edge, and the pair's well also has a tie strip at each end
of the pair. The two nMOS rows share one substrate tie rail between them, and the wake chain's nMOS
part has its own. A Metal2 strap on each side joins the rails, VDD on the left and VSS on the
right. VF and VR stay in the top band, where only the pair's drains and VDD run beside them, away
from A, B, X, Y, Z, HOLD, HOLDB and WAKE_HV in the rows and channels below. Magic finds less than
0.01 fF from VF to any of those nodes, and 0.12 fF from VR to A and 0.01 fF to B. In each channel
PBIAS, IS, KICK and KICKREPLICA lie between nets that stay still while the stage is armed (EN_HV,
ENB_HV, HOLD and each other), or behind empty tracks, so the nodes that switch couple little onto
them. A VDD track from the VDD strap shields B from A in the lower channel and from ENB_HV in the
upper half of channel 1, each as far as the longer of its neighbours. B couples 4.8 fF onto A, 2.0
fF onto EN_HV and 0.7 fF onto ENB_HV. HOLD moves only at power-on and after a dip, and couples
8.9 fF onto PBIAS.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal2 | strap at the left edge |
| VSS | Metal2 | strap at the right edge |
| VF | Metal3 | left end of the bus along the top of the pair |
| VR | Metal3 | left end of the bus along the bottom of the pair |
| IS | Metal4 | lower end of its trunk at the left edge |
| EN_HV | Metal4 | lower end of its trunk at the left edge |
| ENB_HV | Metal4 | lower end of its trunk at the left edge |
| WAKE_HV | Metal3 | left end of its track in the lower channel |

signoff/bobra_threshold.toml signs the block off on its own. Its row comes from
benches/threshold_trip.sp, a transient with VR on a diode-connected 1/2 um pMOS carrying 5 pA,
0.7 nA into IS, EN_HV at VDD and ENB_HV at VSS, and VF ramped upward from VR at 1 V/s from 0.2 s.
The figure is VF - VR where WAKE_HV, loaded with the input of the down-shifter, rises through VDD/2.
The figures below come from `signoff run signoff/bobra_threshold.toml` and from `signoff sim
signoff/bobra_threshold.toml threshold_trip --corner tt,slow,fast --schematic`, both on 2026-12-23.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trip offset, extracted (mV), row 70 to 150 | 106.7 | 99.4 | 113.0 |
| Trip offset, schematic (mV) | 104.4 | 96.8 | 105.4 |
| Diode drop VDD - VR (mV) | 288.7 | 405.4 | 126.8 |

Magic extracts this wiring capacitance on the gate nets, the drains of the pair and the kick nodes:

| Net | Total (fF) | To VSS (fF) | To VDD (fF) |
|---|---|---|---|
| VF | 60.1 | 4.60 | 41.4 |
| VR | 61.6 | 3.38 | 42.9 |
| DTRIP | 29.5 | 1.76 | 11.2 |
| DREPLICA | 29.6 | 1.23 | 10.9 |
| KICK | 26.7 | 7.88 | 2.18 |
| KICKREPLICA | 28.8 | 9.37 | 2.06 |

VR carries 1.5 fF more than VF, and 3.1 fF couples VF to VR. Without the replica kick capacitor VF
carried 4.4 fF more than VR. The channel carried an estimate of 10 fF on each of them for this
block. X, the stretch node, carries 21.4 fF of wiring, HOLD 35.4 fF and HOLDB 29.0 fF. With the
detector, the diode array and this stage extracted and the reference and level shifter as
schematics, the channel at tt wakes on all six impacts of the impact bench, with a shortest WAKE
pulse of 24.9 ms. On the power-on bench at tt it stays quiet through the supply's rise with EN high,
the dip to 1.5 V and the 0.5 s after it, and wakes on the 2 V/s ramp that follows (`signoff sim
signoff/bobra.toml threshold rail impact margin poweron --corner tt,slow,fast --samples 0`,
2026-12-23).

The kit's KLayout deck finds no error and netgen matches the extraction to
spice/bobra_threshold.spice. No planted fault covers this layout yet.
