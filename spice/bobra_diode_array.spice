* BOBRA diode array

.subckt bobra_diode_array VDD VSS VF IPA ENB_HV RANGE_HV RANGEB_HV

* diode supply header, open in power-down
* It carries at most 15 x Iu, so its drop is in nanovolts. 2/1 keeps its off current near 1 pA at 70 C.
* The diodes and the pass switches sit in a well of their own on VDIODE, so in power-down their
* junctions on VF and the segments have no reverse bias. With that well on VDD they leaked 79 fA
* onto the parked VF at ff, 70 C, 1.2 percent of a cell. Only the header's well is on VDD.
xhead VDIODE ENB_HV VDD VDD sg13_hv_pmos w=2u l=1u

* sink mirror input
* 200 unit W/L takes 0.8 nA of IPA down to a few picoamperes a cell. L of 5 um instead of 20 um
* keeps the gate node near 1.1 pF, so it settles within a millisecond at the slow corner.
xinput IPA IPA VSS VSS sg13_hv_nmos w=100u l=5u ng=10

* clamps for power-down
* Every node between devices that are off is tied to VSS, so none floats on leakage alone.
* The segment clamps are 0.3/20 like the park switch and leak about 25 fA at ff and 70 C.
* The 0.5/1 clamps on IPA and VDIODE empty those nodes within microseconds.
xclamp IPA ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xclampdiode VDIODE ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xclampseg1 SEG1 ENB_HV VSS VSS sg13_hv_nmos w=0.3u l=20u
xclampseg2 SEG2 ENB_HV VSS VSS sg13_hv_nmos w=0.3u l=20u
xclampseg4 SEG4 ENB_HV VSS VSS sg13_hv_nmos w=0.3u l=20u
xclampseg8 SEG8 ENB_HV VSS VSS sg13_hv_nmos w=0.3u l=20u

* segment select
* Each segment keeps its cells alive on its own node, so a switch that is off sees little drain
* bias. Its gate at VDD puts it only 0.16 V beyond cut-off at ff, 3.6 V, and near the trip VF comes
* within 40 mV of VDD. A 0.5/1 switch then leaked 0.2 pA into each segment that is off, 2 percent
* of a cell at ff, 70 C, which does not scale with the range and pulled the range ratio to 9.2.
* 0.3/10 leaks 12 fA there, and still passes the few picoamperes of a segment with microvolts.
* The 4-cell segment, kept for the later trim and a third range, has no switch. Its cells stay
* alive on SEG4 for the matching of the others, and a switch held off with its gate at VDD leaked
* 1.3 pA of gate-induced drain leakage onto the parked VF in power-down at ff, 70 C.
xselect1 VF RANGE_HV SEG1 VDIODE sg13_hv_pmos w=0.3u l=10u
xselect2 VF RANGEB_HV SEG2 VDIODE sg13_hv_pmos w=0.3u l=10u
xselect8 VF RANGEB_HV SEG8 VDIODE sg13_hv_pmos w=0.3u l=10u

* cells, one diode and one sink each
* Diode unit 1/2 sits about 0.29 V below VDD at tt and adds 4 fF to VF.
* Sink unit 2/20 has 40 um2 for about 4 percent on the range ratio at 0 C.
* Every unit is its own instance so that each draws its own mismatch.
xdiode1a SEG1 SEG1 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xsink1a SEG1 IPA VSS VSS sg13_hv_nmos w=2u l=20u

xdiode2a SEG2 SEG2 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode2b SEG2 SEG2 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xsink2a SEG2 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink2b SEG2 IPA VSS VSS sg13_hv_nmos w=2u l=20u

xdiode4a SEG4 SEG4 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode4b SEG4 SEG4 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode4c SEG4 SEG4 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode4d SEG4 SEG4 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xsink4a SEG4 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink4b SEG4 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink4c SEG4 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink4d SEG4 IPA VSS VSS sg13_hv_nmos w=2u l=20u

xdiode8a SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8b SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8c SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8d SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8e SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8f SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8g SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xdiode8h SEG8 SEG8 VDIODE VDIODE sg13_hv_pmos w=1u l=2u
xsink8a SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8b SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8c SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8d SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8e SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8f SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8g SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u
xsink8h SEG8 IPA VSS VSS sg13_hv_nmos w=2u l=20u

.ends bobra_diode_array
