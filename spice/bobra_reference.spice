* BOBRA current reference

.subckt bobra_reference VDD VSS EN_HV ENB_HV IPA IS

* beta multiplier core, about 8 nA a branch at tt
* 8/4 and 8 x 8/4 keep both devices in weak inversion, so I = n UT ln(8) / R. The pMOS mirror of
* five 2/8 units, 8 um long, keeps its output conductance low against the 0.3 V swing of VDD.
xcore1 NGATE NGATE VSS VSS sg13_hv_nmos w=8u l=4u
xcore2 PGATE NGATE NRES VSS sg13_hv_nmos w=64u l=4u ng=8
xcore3 PGATE PGATE VDD VDD sg13_hv_pmos w=10u l=8u ng=5
xcore4 NGATE PGATE VDD VDD sg13_hv_pmos w=10u l=8u ng=5

* core resistor, about 6.5 Mohm of rhigh in ten pieces
xres1 NRES R1 VSS rhigh w=0.5u l=220u
xres2 R1 R2 VSS rhigh w=0.5u l=220u
xres3 R2 R3 VSS rhigh w=0.5u l=220u
xres4 R3 R4 VSS rhigh w=0.5u l=220u
xres5 R4 R5 VSS rhigh w=0.5u l=220u
xres6 R5 R6 VSS rhigh w=0.5u l=220u
xres7 R6 R7 VSS rhigh w=0.5u l=220u
xres8 R7 R8 VSS rhigh w=0.5u l=220u
xres9 R8 R9 VSS rhigh w=0.5u l=220u
xres10 R9 VSS VSS rhigh w=0.5u l=220u

* output mirrors, one core unit of 2/8 is 1.6 nA
* IPA feeds the two diode arrays, 0.8 nA each. IS, 0.9 nA, biases the threshold stage.
* The core resistor sets the low-range threshold, about 0.87 V/s at tt.
xoutpa IPA PGATE VDD VDD sg13_hv_pmos w=2u l=8u
xoutis IS PGATE VDD VDD sg13_hv_pmos w=1u l=8u

* power-down clamps
* 0.5/1 switches pull the gates to the rails in microseconds and carry nothing while armed.
xclampp PGATE EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xclampn NGATE ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u

* start-up
* START is charged high in power-down. On enable it pulls PGATE low until the core runs and
* xstartsense discharges it, so the start-up draws nothing once armed. xstartsense matches xcore1,
* so it sinks about the core current once NGATE settles. The 0.5 um switches kick the core with
* microamperes and add little capacitance to PGATE.
xstartcharge START EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xstartsense START NGATE VSS VSS sg13_hv_nmos w=8u l=4u
xstartenable PGATE EN_HV SKICK VSS sg13_hv_nmos w=0.5u l=1u
xstartkick SKICK START VSS VSS sg13_hv_nmos w=0.5u l=2u

.ends bobra_reference
