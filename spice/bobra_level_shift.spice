* BOBRA level shifter

.subckt bobra_level_shift VDD VDDL VSS EN RANGE WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV WAKE

* input inverters on VDDL
* Core devices on the 1.2 V side only, where thick oxide would switch too slowly at 1.08 V.
* Near-minimum sizes, since each drives one pull-down gate.
xenp ENLOWB EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
xenn ENLOWB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrangep RANGELOWB RANGE VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
xrangen RANGELOWB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* EN up-shifter
* Pull-downs of 4/0.5 at 1.08 V gate drive overcome the 0.5/1 cross-coupled loads at 3.6 V.
* Loads of 0.3/2 left EN_HV so weak that ngspice lost a slow-corner run at a trip.
xenpull1 ENB_HV EN VSS VSS sg13_hv_nmos w=4u l=0.5u
xenpull2 EN_HV ENLOWB VSS VSS sg13_hv_nmos w=4u l=0.5u
xenload1 ENB_HV EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u
xenload2 EN_HV ENB_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* RANGE up-shifter, both outputs low in power-down
* With EN low the diode array's pass switches sit with VF and the segments parked at VSS. A gate at
* VDD then gave 2.6 pA of gate-induced drain leakage a switch at ff, 70 C, so in power-down the
* header opens the latch and both outputs are pulled low, and every switch sits with all its
* terminals but the well at VSS.
* The 0.5/10 header lets the outputs rise over about 100 ns at enable. A 2/0.5 header stepped the
* pass switch gates in nanoseconds and ngspice stopped with timestep too small at the slow corner.
xrangehead RANGEHEAD ENB_HV VDD VDD sg13_hv_pmos w=0.5u l=10u
xrangepull1 RANGEB_HV RANGE VSS VSS sg13_hv_nmos w=4u l=0.5u
xrangepull2 RANGE_HV RANGELOWB VSS VSS sg13_hv_nmos w=4u l=0.5u
xrangeload1 RANGEB_HV RANGE_HV RANGEHEAD VDD sg13_hv_pmos w=0.5u l=1u
xrangeload2 RANGE_HV RANGEB_HV RANGEHEAD VDD sg13_hv_pmos w=0.5u l=1u
xrangeoff1 RANGEB_HV ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xrangeoff2 RANGE_HV ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u

* WAKE down-shifter
* Thick-oxide inverter on VDDL takes the 3.3 V swing at its gates, and the core inverter drives
* the logic input that WAKE feeds. Both are slow on purpose: with 0.5 um hv and 0.13 um core devices
* the node between them switched in nanoseconds on almost no capacitance, and ngspice stopped with
* timestep too small at a trip at the slow corner. With 2 um and 1 um lengths WAKE still settles
* far inside a 1 kHz sample.
xwakep WAKELOWB WAKE_HV VDDL VDDL sg13_hv_pmos w=1u l=2u
xwaken WAKELOWB WAKE_HV VSS VSS sg13_hv_nmos w=0.5u l=2u
xwakeoutp WAKE WAKELOWB VDDL VDDL sg13_lv_pmos w=2u l=1u
xwakeoutn WAKE WAKELOWB VSS VSS sg13_lv_nmos w=1u l=1u

.ends bobra_level_shift
