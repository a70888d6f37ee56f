# Layouts

Every block of BOBRA is drawn, and the top cell bobra_channel places and wires the five leaves
into the whole macro. Each cell is one Magic Tcl script under layout/. The script places the kit's
device generators, or for the top cell the leaves' GDS, and wires them with painted metal and vias,
then writes build/layout/CELL.gds. The procedures that the scripts share (rectangle, device, place,
cut, via, tap, port_label, write_cell, run_build) are in layout/helpers.tcl, which each script
sources. layout/rhigh_layers.py adds to the reference's GDS the EXTBlock and nSD layers that Magic
leaves out of rhigh. Run every script with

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

bobra_diode_array, 50.12 x 60.62 um (3038 um2), plotted by doc/layout/plot_layout.py with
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

## bobra_reference

![bobra_reference layout](bobra_reference.png)

bobra_reference, 289.28 x 75.06 um (21713 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_reference` from the GDS that `make layout` writes.
The plot leaves out the rhigh bodies, which Magic writes on PolyRes alone, so the block along the
bottom shows only its contact heads and end columns.

The rhigh pieces of both cores lie in one block along the bottom of the cell, 37 straight pieces of
0.5 x 220 um that run in x at a 1 um pitch. A dummy piece with both ends on VSS closes each side.
The ten pieces of the PTAT resistor lie in mirrored pairs about the middle piece, about one in
every 3.5, and the 25 pieces of the CTAT resistor fill the rest, so both resistors have their
centroid on the middle piece. Each chain starts at the left end, NRES and CX, and meets its next
piece alternately at the right and the left end. Metal1 stubs run from the contact heads to Metal2
columns beside the block, one for PTAT and one for CTAT at each end, and the last piece of each
chain and the dummies drop onto a VSS column. Magic writes rhigh without nSD and EXTBlock, so
layout/rhigh_layers.py adds both after Magic, as a step of `make layout`, over the pSD of the
pieces with the gaps between them closed (rhigh pieces that LVS does not see, among the design
failures). A cell that reads this GDS must read it with `gds readonly true`, which keeps them.

Above the block, from the bottom, come the VSS strap over a substrate tie rail, the nMOS row facing
up onto channel B, the PGATE pMOS row facing down onto channel B, the CP pMOS row facing up onto
channel A, and the VDD strap. Both pMOS rows sit in one n-well and share the VDD tie rail between
them. Every terminal off the supplies drops on Metal2 to a Metal3 track of its net. Channel B holds
the nMOS row's nets in its lower half and the PGATE row's nets in its upper half, so the stubs of
the two rows never meet. A column of Metal2 trunks left of the rows joins a net's tracks across the
channels, takes NRES and CX down to the first piece of each chain, and carries IPA, IS, EN_HV and
ENB_HV up to the top edge. No Metal4 or higher metal is used.

The nMOS row starts with the 1:8 core pair, four fingers of xcore2, xcore1, four more fingers of
xcore2 (all 8/4 um), with a dummy on NRES at each end, so both devices have their centroid on
xcore1. xstartsense, which matches xcore1, sits beside the pair, then the NGATE clamp and the PTAT
start-up switches, the CTAT loop (xctat1, xctat2) and the CTAT clamp and start-up devices. In the
PGATE row xcore3 and xcore4 have five 2/8 um fingers each around xoutptat, in pairs that share a
drain, so their centroids lie 0.2 of a finger either side of the output. The power-down clamps and
the start-up pMOS follow. In the CP row, seven xctat3 fingers, xoutctat, xctat4 beside one more
xctat3 finger, xoutis and seven xctat3 fingers share the row's middle, so xctat3 has its centroid
within 0.03 of a finger of it and both outputs sit among its fingers. xoutabsent, 0.5/100 um, lies
beside them at the right end, where ABSENT rises to the top edge. The dummies at the ends of the pMOS
groups have every terminal on VDD, those of the core pair on NRES, and LVS drops them.

| Port | Layer | Place | Label box (um) |
|---|---|---|---|
| VDD | Metal3 | strap along the top, 2.4 um wide, x 0 to 289.28 | 2.00, 71.51 to 4.00, 73.91 |
| VSS | Metal3 | strap over the substrate tie rail, 2.4 um wide, x 0 to 289.28 | 2.00, 37.75 to 4.00, 40.15 |
| EN_HV | Metal2 | top end of its trunk at the left edge | 5.45, 74.11 to 5.75, 74.61 |
| ENB_HV | Metal2 | top end of its trunk at the left edge | 7.85, 74.11 to 8.15, 74.61 |
| IPA | Metal2 | top end of its trunk at the left edge | 0.65, 74.11 to 0.95, 74.61 |
| IS | Metal2 | top end of its trunk at the left edge | 3.05, 74.11 to 3.35, 74.61 |
| ABSENT | Metal2 | top end of the line from the drain of xoutabsent, right edge | 286.98, 74.11 to 287.28, 74.61 |

The five signal ports end on the cell's top edge at y = 74.61 um, from left to right IPA, IS,
EN_HV, ENB_HV and ABSENT, with 2.1 um or more between them. The inner nets NRES, CX, PGATE, NGATE,
CP, CY, START and STARTCTAT are labelled on their trunks, so benches probe them as in the schematic.

signoff/bobra_reference.toml signs the block off on its own. Its row comes from
benches/reference_current.sp, a transient of 3 ms from power-down with EN_HV raised to VDD and
ENB_HV lowered to VSS at 0.1 ms. IPA feeds a diode-connected load equal to the mirror inputs of
both diode arrays, IS one equal to the stage's bias input, and ABSENT the clearing device of the
level shifter's VDDL-absent sense with VDDL up. The currents are averages over the last 0.5 ms, and
the deck fails if IPA still moves by more than 0.5 percent. The row holds IPA within 0.7 to 1.4
times its typical schematic figure, the specification's spread of the threshold, which follows
IPA. The figures below come from `signoff run signoff/bobra_reference.toml` and from `signoff sim
signoff/bobra_reference.toml reference_current --corner tt,slow,fast --schematic --samples 0`, both
on 2026-12-23.

| Figure | tt | slow | fast |
|---|---|---|---|
| IPA, extracted (nA), row 1.24 to 2.47 | 1.766 | 1.516 | 2.100 |
| IPA, schematic (nA) | 1.766 | 1.516 | 2.106 |
| IS, extracted (nA) | 0.772 | 0.727 | 0.755 |
| IS, schematic (nA) | 0.772 | 0.727 | 0.758 |
| ABSENT, extracted (pA) | 37.9 | 38.0 | 34.9 |
| ABSENT, schematic (pA) | 37.9 | 38.0 | 36.6 |

Magic extracts this wiring capacitance on the outputs and the inner nets, the same at every corner:

| Net | Total (fF) | To VSS (fF) | To VDD (fF) |
|---|---|---|---|
| IPA | 38.4 | 2.49 | 1.18 |
| IS | 19.5 | 1.42 | 5.27 |
| ABSENT | 1.00 | 0.36 | 0.58 |
| EN_HV | 62.4 | 4.18 | 1.48 |
| ENB_HV | 27.2 | 2.59 | 0.40 |
| NRES | 35.0 | 12.4 | 0 |
| CX | 28.2 | 8.17 | 0 |
| PGATE | 105.7 | 7.96 | 32.0 |
| NGATE | 108.4 | 42.5 | 0.58 |
| CP | 178.8 | 21.0 | 81.9 |
| CY | 66.1 | 8.74 | 0.32 |

EN_HV and ENB_HV couple 12.6 fF to each other, along their trunks and in channel B. The channel
carried estimates of 20 fF on IPA and on EN_HV and 10 fF on IS and on ABSENT for this block. With
the reference extracted as well as the detector, the diode array and the threshold stage, the
channel at tt gives a low-range threshold of 0.985 V/s and a high-range threshold of 9.649 V/s, a
range ratio of 9.80 without mismatch, against 0.982 and 9.66 V/s with the reference as a schematic
(`signoff sim signoff/bobra.toml threshold --corner tt --samples 0`, 2026-12-23). The start-up
bench at tt gives 0.514 ms from enable to armed and an initial current of -0.005 percent of final
(`signoff sim signoff/bobra.toml startup --corner tt --samples 0`, 2026-12-23).

The kit's KLayout deck finds no error and netgen matches the extraction to
spice/bobra_reference.spice, with the shorted dummies dropped. No planted fault covers this layout
yet.

## bobra_level_shift

![bobra_level_shift layout](bobra_level_shift.png)

bobra_level_shift, 64.06 x 42.26 um (2707 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_level_shift` from the GDS that `make layout` writes.

The level shifter sits in the macro's bottom row at the right, under the VR diode array and the VR
detector, with its logic pins on the bottom edge and its hv pins on the top edge. The script draws
spice/bobra_level_shift.spice as it stands, the VDDL-absent sense included. Its 31 devices lie in
four rows, and each row faces a channel of Metal3 tracks, one track for each net. Every terminal
drops on Metal2 to its track, and Metal2 trunks at the two side edges join the tracks of a net
across the channels, the logic nets at the left and the hv nets at the right. The script checks
its own Metal2 before it writes the GDS and stops with the places of any two nets closer than
0.21 um.

From the bottom, the rows are these.

| Row | Devices | Faces |
|---|---|---|
| core | the EN and RANGE input inverters and the WAKE output inverter, sg13_lv devices, pMOS in a VDDL well and nMOS on VSS | down, to the bottom channel |
| nMOS | the sense's clearing device and inverter, the FORCE chain, the EN and RANGE pull-downs and the RANGE power-down clamps, then the down-shifter's thick-oxide inverter, xwakep in a VDDL well and xwakecap in a WAKELOWB well | up, to the middle channel |
| lower pMOS | the ABSENT and FORCE gate capacitors, xforcep, the EN latch loads, the RANGE header and the RANGE latch loads | down, to the middle channel |
| upper pMOS | the 0.5/20 um keeper and inverter of the sense | up, to the top channel |

The two pMOS rows share one VDD well and one tie rail between them. The VDDL well of xwakep and the
WAKELOWB well of xwakecap sit at the right end of the nMOS row, each with its own tie rail, 1.8 um
from each other (NW.b1), and the VDDL well's edge lies 0.8 um from the last nMOS device. The core
row has its own VDDL well and ties of core diffusion, and its tie rail lies 2.2 um below the nMOS
row's thick-oxide ties, so that the thick-oxide marker stays off the core devices. The lower pMOS row starts 1.6 um right of the nMOS
row, so that no wire from one row meets a wire from the other in the middle channel (Metal2 wires
of both rows meeting in the level shifter's middle channel, among the design failures).

In the middle channel the logic nets (EN, ENLOWB, RANGE, RANGELOWB, VDDL, WAKELOWB) take the
lowest tracks, next to the nMOS gates that they drive, and the hv outputs (EN_HV, ENB_HV, RANGEB_HV,
RANGE_HV) the highest, next to the pMOS loads. ENPERMIT, ABSENTB, ABSENT, FORCE and WAKE_HV lie
between the two groups. The hv outputs couple 3.1 fF onto the logic nets in all, 2.0 fF of it from
each output onto the gate of its own pull-down, where drain and gate wires leave one device side
by side.

VDD and VSS are horizontal Metal3 straps across the whole width. The VDD strap, 2 um high, lies
over the pMOS rows' shared tie rail. The VSS strap, 3.2 um high, covers the tie rails of the nMOS
and core rows, with via stacks to both. The top cell can drop its via stacks from TopMetal2 onto
either strap anywhere, since the cell uses nothing above Metal3.

| Port | Layer | Place | Label box (um) |
|---|---|---|---|
| VDD | Metal3 | strap across the cell over the pMOS rows' tie rail | 0, 37.12 to 64.06, 39.12 |
| VDDL | Metal2 | lower end of the first left trunk, bottom edge | 0, 0 to 0.30, 0.60 |
| VSS | Metal3 | strap across the cell over the nMOS and core tie rails | 0, 8.14 to 64.06, 11.34 |
| EN | Metal2 | lower end of the second left trunk, bottom edge | 0.70, 0 to 1.00, 0.60 |
| RANGE | Metal2 | lower end of the third left trunk, bottom edge | 1.40, 0 to 1.70, 0.60 |
| WAKE_HV | Metal2 | upper end of its right trunk, top edge | 54.16, 41.66 to 54.46, 42.26 |
| EN_HV | Metal2 | upper end of its right trunk, top edge | 56.56, 41.66 to 56.86, 42.26 |
| ENB_HV | Metal2 | upper end of its right trunk, top edge | 58.96, 41.66 to 59.26, 42.26 |
| RANGE_HV | Metal2 | upper end of its right trunk, top edge | 61.36, 41.66 to 61.66, 42.26 |
| RANGEB_HV | Metal2 | upper end of its right trunk, top edge | 63.76, 41.66 to 64.06, 42.26 |
| WAKE | Metal2 | lower end of the fourth left trunk, bottom edge | 2.10, 0 to 2.40, 0.60 |
| ABSENT | Metal2 | upper end of the first right trunk, top edge | 51.76, 41.66 to 52.06, 42.26 |

The hv pins lie 2.1 um apart, from left to right ABSENT, WAKE_HV, EN_HV, ENB_HV, RANGE_HV and
RANGEB_HV, and the logic pins 0.4 um apart, from left to right VDDL, EN, RANGE and WAKE. The cell
uses Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3, NWell, pSD and ThickGateOx, and no
Metal4 or above.

signoff/bobra_level_shift.toml signs the block off on its own. Its row comes from
benches/level_shift_absent.sp, a transient of the level shifter alone. VDD rises from 0 V in 1 ms
while VDDL stays at 0 V, EN and RANGE come from kit inverters on the absent VDDL, a 0.5/0.5 um hv
nMOS holds WAKE_HV low as the stage's output does in power-down, and ABSENT has no pull-up, since
the reference is off. Each output carries the gates that it drives in the macro, lumped by kind,
and the channel's estimate of its wire. The figure is the mean VDD current from 40 to 50 ms. The
figures below come from `signoff run signoff/bobra_level_shift.toml` and from `signoff sim
signoff/bobra_level_shift.toml level_shift_absent --corner tt,slow,fast --samples 0 --schematic`,
both on 2026-12-23.

| Figure | tt | slow | fast |
|---|---|---|---|
| VDD current with VDDL absent, extracted (nA), row at most 10 | 1.68e-4 | 2.66e-5 | 0.00938 |
| VDD current with VDDL absent, schematic (nA) | 3.12e-4 | 2.82e-5 | 0.0157 |
| EN_HV, extracted (V) | 6.9e-11 | 5.5e-12 | 3.6e-9 |
| ENB_HV, extracted (V) | 3.3 | 3.0 | 3.6 |
| RANGE_HV, RANGEB_HV, extracted (V) | 1.4e-11, 7.3e-12 | 3.2e-12, 2.2e-12 | 1.6e-9, 1.6e-9 |
| ABSENT, extracted (V) | 3.3 | 3.0 | 3.6 |

The currents are tenths of a picoampere at tt and tens of femtoamperes at slow, so the bench
prints them as they are (as_printed). The extracted figures moved by under 0.01 percent when the
same decks ran in ngspice with gmin and abstol at 1e-17, and the mean from 30 to 40 ms is within
2 percent of that from 40 to 50 ms, so the current is settled and resolved far inside the 10 nA
row. The extraction draws less than the schematic. The schematic leaves the junction areas to
the model's defaults, which the extraction replaces with the drawn ones, and that is the likely
reason, which was not looked into further.

Magic extracts 169 fF of wiring capacitance, the same at every corner:

| Net | Total (fF) | To VSS (fF) | To VDD (fF) |
|---|---|---|---|
| EN_HV | 14.7 | 2.10 | 0.59 |
| ENB_HV | 20.4 | 3.21 | 2.66 |
| RANGE_HV | 11.4 | 2.00 | 0.72 |
| RANGEB_HV | 14.9 | 2.34 | 0.48 |
| WAKE_HV | 8.1 | 1.92 | 0.17 |
| ABSENT | 33.0 | 6.23 | 10.0 |
| WAKELOWB | 27.7 | 3.02 | 0 |
| WAKE | 3.6 | 1.35 | 0 |

The channel carried estimates of 20 fF on EN_HV, ENB_HV, RANGE_HV and RANGEB_HV and 10 fF on
WAKE_HV and ABSENT for this block, which are gone now that signoff/bobra.toml lists its layout.
With the detector, the diode array, the threshold stage and this block extracted and the reference
as a schematic, the power-on bench at tt stays quiet through the supply's rise with EN high and the
dip to 1.5 V and wakes on the 2 V/s ramp after them (quiet_wakes 0, ramp_wakes 1), and the channel
at tt decides all four ramps and stays quiet after both RANGE changes (right 4, range_wakes 0). On
the sequence bench at tt, VDD draws 0.0059 nA while VDDL is absent, against 0.00603 nA with the
level shifter as a schematic in the clean-clone run of commit 4ac27a8. WAKE peaks at 0.96 mV while
VDDL rises, and the macro stays quiet while VDDL returns and after a 20 ms loss of VDDL and wakes
once on each 2 V/s ramp. These come from `signoff sim signoff/bobra.toml BENCH --corner tt --samples
0` for the poweron, channel and sequence benches, run one after the other on 2026-12-23. The slow
and fast corners of these benches were not run on the drawn level shifter.

The kit's KLayout deck finds no error and netgen matches the extraction's 31 devices and 12 ports
to spice/bobra_level_shift.spice. In the extraction the four gate capacitors whose source, drain
and body share one net carry that net's diffusion in one terminal: xabsentcap has as = 0, xforcecap
as = 30 um2 and xabsentbcap as = 48 um2 with the tie rails' area, and xwakecap as = 8.6 um2. Their
junctions sit at zero bias, as in the threshold stage's open item on junction areas. No planted
fault covers this layout yet.

## bobra_channel

![bobra_channel layout](bobra_channel.png)

bobra_channel, 437.20 x 159.56 um (69,760 um2), plotted by doc/layout/plot_layout.py with
`$PYTHON_EXE doc/layout/plot_layout.py bobra_channel` from the GDS that `make layout` writes.

bobra_channel is the whole macro. layout/bobra_channel.tcl reads the six leaves' GDS from
build/layout with `gds readonly true`, places the seven instances under the instance names of
spice/bobra_channel.spice, and wires them with painted metal and vias. `make layout` builds the
leaves first and this cell last, and writes build/layout/bobra_channel.gds and
build/layout/bobra_channel.lef. Coordinates below are in the top cell's um, with the origin at the
macro's lower left corner.

### Floorplan

The top row holds, from the left, the detector on VF (xdetector), the diode array on VF (xarray),
the threshold stage (xthreshold) with its trip pair along its top, the diode array on VR
(xarrayreplica) and the detector on VR (xdetectorreplica). The bottom row holds the reference
(xreference) under the VF side and the stage, and the level shifter (xshift) at the right. A middle
channel, 15 um high, lies between the rows.

| Instance | Place (um) | Orientation |
|---|---|---|
| xdetector | 4.00 to 64.30, 90.06 to 154.21 | as drawn |
| xarray | 67.95 to 118.34, 90.01 to 150.63 | as drawn |
| xthreshold | 121.34 to 294.14, 90.06 to 145.28 | as drawn |
| xarrayreplica | 315.96 to 366.35, 90.01 to 150.63 | mirrored left to right |
| xdetectorreplica | 370.00 to 430.30, 90.06 to 154.21 | mirrored left to right |
| xreference | 4.00 to 293.28, 0 to 75.06 | as drawn |
| xshift | 368.00 to 432.06, 32.80 to 75.06 | as drawn |

The middle channel carries two lanes. The bias lane (IPA at y = 86.86, IS at y = 85.86) runs on
Metal2 under a VSS plane on Metal3 (y = 77.06 to 88.86), and the logic lane runs on Metal4 over
that plane (ENB_HV, EN_HV, WAKE_HV, ABSENT, RANGE_HV and RANGEB_HV at y = 84.06 down to 80.06, 0.8
um apart). Logic lines rise and fall between their tracks and their pins on Metal5, bias lines on
Metal2, so each kind crosses the other's lane with the plane between them. The reference's bias and
enable pins sit at its left end, and its IS and EN_HV pins lie 2.4 um apart, so a VSS wire on
Metal2 runs between them up to the plane. The stage's IS and EN_HV trunks also lie 2.4 um apart at
its bottom edge, and a VSS wire on Metal4 runs between them there. The stage's IS line crosses the
IPA track on a Metal1 bridge.

The arrays take ENB_HV, RANGE_HV and RANGEB_HV at their top edges. These three lines leave the logic
lane at its right end, climb a column on Metal3 right of the right VSS wall (x = 434.8 to 436.4),
and run left along a top channel on Metal4 (y = 157.06 to 158.66) above the top row. ENB_HV drops
on Metal4 to each array's enable bus, the range lines on Metal3 to their select lines. The range
lines thus reach the arrays around the stage, never through or over it.

### VF and VR

VF and VR are mirror images about x = 217.15 um. The axis lies midway between the point where VF
meets the stage, the left end of its VF strap on TopMetal1 (x = 200.90), and the point where VR
meets it, the right edge of the replica kick plate (x = 233.40). Each runs as one TopMetal1 band, 2
um wide (y = 142.48 to 144.48), from its detector's inner upper plate over its array to the stage,
and drops on a via stack left of its array (right of the VR array) to the array's VF strap on
Metal2. The VR side's array and detector are the VF side's cells mirrored, and every wire of the
top row and the middle channel that touches VF, VR or their shields is drawn twice, once mirrored.
Under each band a VSS shield on Metal5, 6 um wide, runs from the array's outer edge to 0.46 um
short of the replica kick capacitor's bottom plate (and the mirror of that point on VF). Both
shields climb at their ends to a VSS strip on Metal5 along the top of the top row. A VSS wall on
Metal4 stands beside each detector's outer edge.

The stage itself is not symmetric about its trip pair: VF joins it beside its kick capacitor and VR
beside the replica kick capacitor 18 um to the right. The band of VR therefore runs over the empty
right part of the stage, and the band of VF over the trip pair, where its own bus lies below.

### Keep-out and shields

No logic line of the top cell runs over or beside VF, VR, IPA, IS or the stage's nodes A, B, X, Y,
Z and KICK.

| Where a logic line comes near | Shield between |
|---|---|
| Middle channel, bias lane against logic lane | VSS plane on Metal3 |
| Arrays' select lines under the VF and VR bands | VSS shield on Metal5 |
| Logic column beside the VR detector | VSS wall on Metal4 and the replica detector's VSS plate |
| Top channel above the detectors | VSS strip on Metal5 |
| Stage's EN_HV and IS trunks at its bottom edge | VSS wire on Metal4 |
| Reference's IS and EN_HV pins | VSS wire on Metal2 |

WAKE_HV leaves the stage at the right end of its track, on Metal4 straight over the output devices'
own Metal2 stub, so that it crosses none of the stage's nodes. The extraction shows that the top
cell adds no coupling from a logic line onto A, B, X, Y or KICK and 0.01 fF from WAKE_HV onto Z,
against the stage extracted on its own.

### Pins

| Pin | Layer | Label box (um) | Use |
|---|---|---|---|
| VDD | TopMetal2 | 0, 126.06 to 437.20, 134.06 and 0, 69.56 to 437.20, 74.56 | power |
| VDDL | Metal2 | 368.00, 0 to 368.30, 1.00 | power |
| VSS | TopMetal2 | 0, 149.56 to 437.20, 159.56 and 0, 83.06 to 437.20, 88.06 and 0, 37.06 to 437.20, 46.06 | ground |
| PIE | Metal5 | 0, 123.06 to 1.00, 125.06 | analog input |
| EN | Metal2 | 368.70, 0 to 369.00, 1.00 | input |
| RANGE | Metal2 | 369.40, 0 to 369.70, 1.00 | input |
| WAKE | Metal2 | 370.10, 0 to 370.40, 1.00 | output |

PIE is at the detector edge, the left edge of the macro. VDDL, EN, RANGE and WAKE are at the logic
edge, the bottom edge under the level shifter. Each supply label spans its whole strap, so that the
LEF pin is the whole strap. Each VDD strap reaches its row's VDD stacks, and two TopMetal1 links
beside the stage join the two VDD straps under the middle VSS strap. The inner nets VF, VR, IPA, IS,
EN_HV, ENB_HV, RANGE_HV, RANGEB_HV, WAKE_HV and ABSENT carry plain labels on their metal in the top
cell.

The LEF abstract gives VDD and VDDL USE POWER and VSS USE GROUND. It obstructs every layer from
GatPoly to TopMetal1 over the leaves and the wiring, TopMetal1 included where VF and VR run over the
detectors, and TopMetal2 everywhere outside the supply straps. A chip grid may therefore use
TopMetal2 over the macro only along the macro's own straps, VDD on the VDD straps and VSS on the VSS
straps, and no layer below TopMetal2. Keep the 3.3 V VDD apart from the chip's 1.2 V net when you
connect the grid.

### Wiring capacitance

`signoff extract signoff/bobra.toml bobra_channel` (2026-12-23) writes the flat extraction
(capacitance only) with every leaf's devices. It holds 10 cap_cmim, 37 rhigh pieces, 148 sg13_hv_nmos,
140 sg13_hv_pmos, 3 sg13_lv_nmos and 3 sg13_lv_pmos devices. The schematics call for 10, 35, 97,
86, 3 and 3. The extraction draws the fingers of a device one by one and adds the dummies that
netgen drops, and the total gate width and the capacitor and resistor areas match. The table gives
each inner net's capacitance in the whole macro, and the part that the top cell adds, the whole
less the sum of the leaves extracted on their own.

| Net | Total (fF) | Added by the top cell (fF) |
|---|---|---|
| VF | 136.8 | 55.0 |
| VR | 137.6 | 54.2 |
| IPA | 435.6 | 63.9 |
| IS | 133.0 | 25.0 |
| EN_HV | 230.7 | 97.8 |
| ENB_HV | 333.7 | 156.7 |
| RANGE_HV | 83.0 | 62.8 |
| RANGEB_HV | 116.7 | 90.0 |
| WAKE_HV | 66.0 | 47.2 |
| ABSENT | 61.6 | 27.7 |

| Net | To VDD, whole (fF) | To VDD, top cell (fF) | To VSS, whole (fF) | To VSS, top cell (fF) |
|---|---|---|---|---|
| VF | 52.6 | 11.2 | 56.2 | 42.1 |
| VR | 55.1 | 12.2 | 64.9 | 40.4 |

VR's VSS figure holds the replica detector's 11.6 fF from its top plates to its bottom plate, which
is VSS; on VF that capacitance goes to PIE. The top cell couples VF onto ENB_HV by 0.17 fF, RANGEB_HV
by 0.02 fF and RANGE_HV by 0.01 fF, and VR by 0.30, 0.11 and 0.09 fF, beyond what the leaves carry on
their own.

### Sign-off

signoff/bobra_channel.toml signs the whole macro off: DRC in the kit's KLayout deck, LVS of the
flat extraction against spice/bobra_channel.spice, the C-only extraction, the LEF abstract and one
row of its own. benches/range_toggle.sp arms the macro with RANGE high and the patch still (PIE
through the 25.2 nF patch to VSS), changes RANGE four times 40 ms apart, and counts every rise of
WAKE and a WAKE still high at the end of each window. Every RANGE edge swings RANGE_HV and RANGEB_HV
across the supply, so the row decides the keep-out of the logic lines.

| Figure | tt | slow | fast |
|---|---|---|---|
| Wakes through four RANGE changes, row at most 0 | 0 | 0 | 0 |
| VF - VR at the end of the run (mV) | 0.021 | -0.004 | 0.014 |

The figures come from `signoff run signoff/bobra_channel.toml` in the clean-clone run of .ci/run on
commit e15cb64, 2026-12-23, which ended SIGNOFF PASS. The row runs on the netlist of `make
extract`, Magic's flat extraction with each device's fingers merged and its shorted dummies
dropped. On Magic's own netlist the same rows gave 0 wakes at every corner too, but the run at
fast took 12 minutes of CPU time (Simulation time, section Fingers merged). VF - VR moved by up to
0.01 mV between the day's runs, which is about the solver's resolution at reltol=1e-4.

The kit's KLayout deck finds no error and netgen matches both Magic's extraction and the merged
netlist. signoff/bobra.toml lists bobra_channel with its layout and the merged netlist, so every
row of the project runs on this flat extraction. No planted fault edits the top cell's own script.
The faults wake_latched, reference_output_length and header_always_on edit the layouts of the level
shifter, the reference and the diode array, and reach the rows through this extraction.
