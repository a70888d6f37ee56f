* BOBRA current reference

.subckt bobra_reference VDD VSS EN_HV ENB_HV IPA IS ABSENT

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

* CTAT core, VGS / R, about 26 nA in the resistor at tt
* The PTAT current of the beta multiplier rises 0.55 percent a kelvin, as UT rises and rhigh falls.
* The weak-inversion VGS of xctat1 falls faster than rhigh, so this current falls about 0.23 percent
* a kelvin. A quarter PTAT and three quarters CTAT, with the small PTAT share that the rest of the
* channel adds, keep the low-range threshold at tt within about 2 percent over 0 to 70 C. Two sets
* of runs at tt at 0, 27 and 70 C gave 1.8 and 2.1 percent from the highest to the lowest value.
* xctat2 follows CY and puts VGS of xctat1 across the resistor. The 1:15 pMOS mirror feeds xctat1
* with a fifteenth of the resistor current, about 1.7 nA, which keeps its VGS low and its TC steep.
* The loop gain is n UT / VGS, about 0.1, so the loop is stable once started.
xctat1 CY CX VSS VSS sg13_hv_nmos w=8u l=4u
xctat2 CP CY CX VSS sg13_hv_nmos w=8u l=4u
xctat3 CP CP VDD VDD sg13_hv_pmos w=30u l=8u ng=15
xctat4 CY CP VDD VDD sg13_hv_pmos w=2u l=8u

* CTAT resistor, about 15 Mohm of rhigh in 25 pieces
xrctat1 CX C1 VSS rhigh w=0.5u l=220u
xrctat2 C1 C2 VSS rhigh w=0.5u l=220u
xrctat3 C2 C3 VSS rhigh w=0.5u l=220u
xrctat4 C3 C4 VSS rhigh w=0.5u l=220u
xrctat5 C4 C5 VSS rhigh w=0.5u l=220u
xrctat6 C5 C6 VSS rhigh w=0.5u l=220u
xrctat7 C6 C7 VSS rhigh w=0.5u l=220u
xrctat8 C7 C8 VSS rhigh w=0.5u l=220u
xrctat9 C8 C9 VSS rhigh w=0.5u l=220u
xrctat10 C9 C10 VSS rhigh w=0.5u l=220u
xrctat11 C10 C11 VSS rhigh w=0.5u l=220u
xrctat12 C11 C12 VSS rhigh w=0.5u l=220u
xrctat13 C12 C13 VSS rhigh w=0.5u l=220u
xrctat14 C13 C14 VSS rhigh w=0.5u l=220u
xrctat15 C14 C15 VSS rhigh w=0.5u l=220u
xrctat16 C15 C16 VSS rhigh w=0.5u l=220u
xrctat17 C16 C17 VSS rhigh w=0.5u l=220u
xrctat18 C17 C18 VSS rhigh w=0.5u l=220u
xrctat19 C18 C19 VSS rhigh w=0.5u l=220u
xrctat20 C19 C20 VSS rhigh w=0.5u l=220u
xrctat21 C20 C21 VSS rhigh w=0.5u l=220u
xrctat22 C21 C22 VSS rhigh w=0.5u l=220u
xrctat23 C22 C23 VSS rhigh w=0.5u l=220u
xrctat24 C23 C24 VSS rhigh w=0.5u l=220u
xrctat25 C24 VSS VSS rhigh w=0.5u l=220u

* discharge bias IPA, a quarter PTAT and three quarters CTAT
* A 2/8 unit gives 1.58 nA of PTAT or 1.46 nA of CTAT at tt. 0.55/8 and 1.65/8 give about 0.43 and
* 1.20 nA, 0.82 nA for each diode array. The total centres the low-range threshold between the
* slow and fast corners, 0.97 V/s at tt.
* With IPA into the two arrays' mirror inputs the reference bench gives 1.77 nA at tt, 1.52 at slow
* and 2.10 at fast on the extracted layout (signoff run signoff/bobra_reference.toml, 2026-12-23).
xoutptat IPA PGATE VDD VDD sg13_hv_pmos w=0.55u l=8u
xoutctat IPA CP VDD VDD sg13_hv_pmos w=1.65u l=8u

* stage bias IS, about 0.7 nA
* CTAT alone, since the stage's trip ratio does not follow IS.
xoutis IS CP VDD VDD sg13_hv_pmos w=1u l=8u

* pull-up of the level shifter's VDDL-absent sense, about 30 pA
* The reference bench gives 35 to 38 pA into the sense's clearing device over the three corners.
* It only has to lift ABSENT over a few milliseconds once VDDL falls while armed, and it flows
* into the sense's clearing device for as long as VDDL is up, so it is kept small. 0.5/100 is a
* fiftieth of a 2/8 unit. It is off in power-down with the rest of the reference.
xoutabsent ABSENT CP VDD VDD sg13_hv_pmos w=0.5u l=100u

* power-down clamps
* 0.5/1 switches pull the gates to the rails in microseconds and carry nothing while armed.
xclampp PGATE EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xclampn NGATE ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xclampcp CP EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xclampcy CY ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u

* start-up
* START and STARTCTAT are charged high in power-down, and sit on pMOS gates to VDD, so they also
* come up with the supply when it rises with EN already high. While high they pull PGATE and CP
* low. Each core discharges its own start node once it runs, so neither core is left at zero by the
* other's start, and the start-up draws nothing once armed. xstartsense matches xcore1 and sinks
* about the core current once NGATE settles. CY sits about 0.8 V above VSS once the CTAT core runs.
* The 0.5 um switches kick both cores with microamperes and add little capacitance to PGATE and CP.
xstartcharge START EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xstartcap VDD START VDD VDD sg13_hv_pmos w=2u l=2u
xstartsense START NGATE VSS VSS sg13_hv_nmos w=8u l=4u
xstartenable PGATE EN_HV SKICK VSS sg13_hv_nmos w=0.5u l=1u
xstartkick SKICK START VSS VSS sg13_hv_nmos w=0.5u l=2u

xstartchargectat STARTCTAT EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xstartcapctat VDD STARTCTAT VDD VDD sg13_hv_pmos w=2u l=2u
xstartsensectat STARTCTAT CY VSS VSS sg13_hv_nmos w=1u l=4u
xstartenablectat CP EN_HV SKICKCTAT VSS sg13_hv_nmos w=0.5u l=1u
xstartkickctat SKICKCTAT STARTCTAT VSS VSS sg13_hv_nmos w=0.5u l=2u

.ends bobra_reference
