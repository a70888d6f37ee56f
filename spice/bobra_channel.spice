* BOBRA channel

.subckt bobra_channel VDD VDDL VSS PIE EN RANGE WAKE

* logic interface
xshift VDD VDDL VSS EN RANGE WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV WAKE ABSENT bobra_level_shift

* bias
xreference VDD VSS EN_HV ENB_HV IPA IS ABSENT bobra_reference

* signal path on VF
xdetector PIE VF VSS ENB_HV bobra_detector
xarray VDD VSS VF IPA ENB_HV RANGE_HV RANGEB_HV bobra_diode_array

* replica path on VR, coupled to VSS
* VR sees every move of VDD that VF sees, but no input.
xdetectorreplica VSS VR VSS ENB_HV bobra_detector
xarrayreplica VDD VSS VR IPA ENB_HV RANGE_HV RANGEB_HV bobra_diode_array

* trip decision
xthreshold VDD VSS VF VR IS EN_HV ENB_HV WAKE_HV bobra_threshold

* estimated wire loads of bobra_reference
xwirereferenceipa IPA VSS cparasitic c=20f
xwirereferenceis IS VSS cparasitic c=10f
xwirereferenceen EN_HV VSS cparasitic c=20f
xwirereferenceabsent ABSENT VSS cparasitic c=10f

.ends bobra_channel
