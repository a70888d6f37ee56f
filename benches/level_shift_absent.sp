* BOBRA level shifter with VDDL absent

* supplies
* VDD rises in 1 ms, as at power-on, while VDDL stays at 0 V.
.param tsettle=50m
vdd vdd 0 pwl(0 0 1m {vdd})
vddl vddl 0 0
vvss vss 0 0

* EN and RANGE low from kit inverters on the absent VDDL
vinput input vddl 0
xinven en input vddl 0 sg13g2_inv_1
xinvrange range input vddl 0 sg13g2_inv_1

* WAKE_HV held low by the stage's 0.5/0.5 output nMOS, its gate at VDD as in power-down
xwakedriver wake_hv vdd vss vss sg13_hv_nmos w=0.5u l=0.5u

* level shifter, ABSENT without the reference's pull-up, which is off while VDDL is absent
xdut vdd vddl vss en range wake_hv en_hv enb_hv range_hv rangeb_hv wake absent bobra_level_shift

* gates that each output drives in the macro, lumped by kind
* EN_HV: ten 0.5/1 clamps and start-up switches of the reference and the stage, two of them nMOS.
* ENB_HV: the stage's two 4/1 cut switches and the arrays' 2/1 headers (12 um2 of pMOS), and the
* clamps, the arrays' 0.3/20 segment clamps and the detectors' park switches (65 um2 of nMOS).
* RANGE_HV and RANGEB_HV: the 0.3/10 select switches of both arrays, whose wells sit at VSS in
* power-down.
xloadenp vdd en_hv vdd vdd sg13_hv_pmos w=4u l=1u
xloadenn vss en_hv vss vss sg13_hv_nmos w=1u l=1u
xloadenbp vdd enb_hv vdd vdd sg13_hv_pmos w=6u l=2u
xloadenbn vss enb_hv vss vss sg13_hv_nmos w=6.5u l=10u
xloadrange vss range_hv vss vss sg13_hv_pmos w=0.6u l=10u
xloadrangeb vss rangeb_hv vss vss sg13_hv_pmos w=1.2u l=10u

* wire loads between the blocks, as the channel estimates them
xwireen en_hv vss cparasitic c=20f
xwireenb enb_hv vss cparasitic c=20f
xwirerange range_hv vss cparasitic c=20f
xwirerangeb rangeb_hv vss cparasitic c=20f
xwirewake wake_hv vss cparasitic c=10f
xwireabsent absent vss cparasitic c=10f

* WAKE into a kit logic input
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam tsettle={tsettle}

.control
set num_threads=1
save i(vdd) v(en_hv) v(enb_hv) v(range_hv) v(rangeb_hv) v(absent)
echo "VDD rises in 1 ms with VDDL at 0 V, then settles until $&tsettle s"
tran 10u $&tsettle
echo "transient done"

* supply current over the last 10 ms, and the states at the end
let from = tsettle - 10m
meas tran current avg i(vdd) from=$&from to=$&tsettle
meas tran en_hv_v find v(en_hv) at=$&tsettle
meas tran enb_hv_v find v(enb_hv) at=$&tsettle
meas tran range_hv_v find v(range_hv) at=$&tsettle
meas tran rangeb_hv_v find v(rangeb_hv) at=$&tsettle
meas tran absent_v find v(absent) at=$&tsettle
let vdd_absent_na = -1e9 * current
echo "vdd_absent_na = $&vdd_absent_na"
echo "en_hv_v = $&en_hv_v"
echo "enb_hv_v = $&enb_hv_v"
echo "range_hv_v = $&range_hv_v"
echo "rangeb_hv_v = $&rangeb_hv_v"
echo "absent_v = $&absent_v"
.endc
.end
