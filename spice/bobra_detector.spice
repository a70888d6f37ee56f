* BOBRA coupling detector

.subckt bobra_detector PIE VF VSS ENB_HV

* coupling capacitor Cc, VF on the top plates
* Four units because the kit's generator draws 30 um at most. 4 x 28.9 x 28.9 um gives 5.0 pF.
xcc1 VF PIE cap_cmim w=28.9u l=28.9u
xcc2 VF PIE cap_cmim w=28.9u l=28.9u
xcc3 VF PIE cap_cmim w=28.9u l=28.9u
xcc4 VF PIE cap_cmim w=28.9u l=28.9u

* park switch, on in power-down
* W/L of 0.3/20 keeps its off current near 25 fA at ff and 70 C, under 1 percent of Iu.
xpark VF ENB_HV VSS VSS sg13_hv_nmos w=0.3u l=20u

.ends bobra_detector
