* BOBRA level shifter

.subckt bobra_level_shift VDD VDDL VSS EN RANGE WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV WAKE ABSENT

* input inverters on VDDL
* Core devices on the 1.2 V side only, where thick oxide would switch too slowly at 1.08 V.
* Near-minimum sizes, since each drives one pull-down gate.
xenp ENLOWB EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
xenn ENLOWB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrangep RANGELOWB RANGE VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
xrangen RANGELOWB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VDDL-absent sense
* With VDDL at 0 V both pull-downs of the EN up-shifter are off, so the latch has no state. ABSENT
* is high while VDDL is absent and forces the up-shifters to power-down. The reference is off then,
* so nothing can bias it: it sits on a 6/6 pMOS gate to VDD and follows about 0.7 of VDD's rise,
* so its inverter turns on the keeper before VDD reaches 0.8 V, and the keeper holds it at VDD.
* The 0.5/20 keeper gives about 3 uA at 3.6 V, far above any leakage on ABSENT and far below the
* clearing device. Once VDDL is up, the 2/1 nMOS clears it. At ss, 0 C, 3.6 V it holds ABSENT at
* 24 mV against the keeper fully on with VDDL at 1.08 V, and it starts to win at 0.82 V of VDDL.
* While armed, a pull-up of about 30 pA from the reference catches VDDL falling, and the clearing
* device carries that pull-up, the only current of the sense in either state.
xabsentcap VDD ABSENT VDD VDD sg13_hv_pmos w=6u l=6u
xabsentclear ABSENT VDDL VSS VSS sg13_hv_nmos w=2u l=1u
xabsentkeep ABSENT ABSENTB VDD VDD sg13_hv_pmos w=0.5u l=20u

* ABSENTB, ABSENT inverted
* The 0.5/20 pull-up sets the switching level near the nMOS threshold, so the keeper takes over
* early as the reference's pull-up lifts ABSENT, and it limits the crowbar current meanwhile to
* a few hundred nanoamperes. The 2/2 nMOS gate to VSS holds ABSENTB low while VDD rises.
xabsentinvp ABSENTB ABSENT VDD VDD sg13_hv_pmos w=0.5u l=20u
xabsentinvn ABSENTB ABSENT VSS VSS sg13_hv_nmos w=1u l=1u
xabsentbcap VSS ABSENTB VSS VSS sg13_hv_nmos w=2u l=2u

* FORCE, ABSENTB inverted again
* A force device on ABSENT itself started to pull EN_HV down against its load for about 1 ms,
* while the reference's 30 pA lifted ABSENT through the switching level, and drew 1.2 uA at ff,
* 70 C. FORCE moves only once ABSENTB has fallen, when the keeper has already taken over. Its 4/4
* pMOS gate to VDD makes it follow VDD up with ABSENT. 0.5/1 switches need only drive one gate.
xforcep FORCE ABSENTB VDD VDD sg13_hv_pmos w=0.5u l=1u
xforcen FORCE ABSENTB VSS VSS sg13_hv_nmos w=0.5u l=1u
xforcecap VDD FORCE VDD VDD sg13_hv_pmos w=4u l=4u

* EN up-shifter
* Pull-downs of 4/0.5 at 1.08 V gate drive overcome the 0.5/1 cross-coupled loads at 3.6 V.
* Loads of 0.3/2 left EN_HV so weak that ngspice lost a slow-corner run at a trip.
* The 4/0.5 series switch takes its gate from ABSENTB at full VDD, so it adds little to the drop of
* the pull-down it follows, and while ABSENT is high ENB_HV cannot be pulled low. The 1/0.5 force
* device pulls EN_HV low with VDD on its gate, and the load of ENB_HV then turns off the load of
* EN_HV, so in either state of the sense no device fights another.
xenpull1 ENB_HV EN ENPERMIT VSS sg13_hv_nmos w=4u l=0.5u
xenpermit ENPERMIT ABSENTB VSS VSS sg13_hv_nmos w=4u l=0.5u
xenpull2 EN_HV ENLOWB VSS VSS sg13_hv_nmos w=4u l=0.5u
xenforce EN_HV FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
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

* WAKELOWB held to VDDL
* WAKELOWB starts at VSS, and the hv pMOS lifts it only once VDDL passes its threshold, so while
* VDDL rose the core inverter drove WAKE up, to 0.33 V at ss, 0 C. The 8/8 hv pMOS has its gate on
* VDDL and its well, source and drain on WAKELOWB, so while VDDL rises above WAKELOWB its channel
* is in accumulation and couples the rise into WAKELOWB, and WAKE stays low. A 4/4 core pMOS in the
* same place held WAKE as well, but ngspice stopped with timestep too small on WAKELOWB at the fall
* of WAKE after a wake at the slow corner. Thick oxide also leaks nothing through the gate.
xwakecap WAKELOWB VDDL WAKELOWB WAKELOWB sg13_hv_pmos w=8u l=8u

.ends bobra_level_shift
