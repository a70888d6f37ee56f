* BOBRA supply drop bench

* macro netlist
.include spice/bobra_channel.spice

* VDD falls 0.6 V in 10 ms, from the top of its range to the bottom, on each range, patch still
* The fall is 3.6 V to 3.0 V at every corner. VDD returns to 3.6 V over 0.5 s between the falls,
* slower than the falls, and the return is not judged. Each window runs 1 s from the start of its
* fall, longer than the longest stretch of WAKE. RANGE changes 0.5 s after VDD is back at 3.6 V,
* with the patch still, and WAKE must stay low from there to the second fall.
.param vtop=3.6 vbottom=3.0
.param tenable=1m tfall1=0.5 trise1=1.5 tswitch=2.5 tfall2=3 tend=4
vdd vdd 0 pwl(0 {vtop} {tfall1} {vtop} {tfall1+10m} {vbottom} {trise1} {vbottom}
+ {trise1+0.5} {vtop} {tfall2} {vtop} {tfall2+10m} {vbottom})
vddl vddl 0 {vddl}

* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo 0 lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch+1u} 0)
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam tfall1={tfall1}
.csparam trise1={trise1}
.csparam tswitch={tswitch}
.csparam tfall2={tfall2}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the EN edge, from each fall, from the return and from the RANGE change
compose windowstarts values $&tenable $&tfall1 $&trise1 $&tswitch $&tfall2
compose windowends values $&tfall1 $&trise1 $&tswitch $&tfall2 $&tend
.include $ROOT/benches/wake_windows.inc

* VF - VR at the end of the run, an analog figure beside the counts of mismatch samples
let vfvrend = 1000 * (v(xchan.vf)[length(time)-1] - v(xchan.vr)[length(time)-1])
echo "vf_vr_end_mv = $&vfvrend"
let enable_wakes = windowwakes[0]
let return_wakes = windowwakes[2]
let fall_wakes = windowwakes[1] + windowwakes[4]
let range_wakes = windowwakes[3]
echo "enable_wakes = $&enable_wakes"
echo "return_wakes = $&return_wakes"
echo "fall_wakes = $&fall_wakes"
echo "range_wakes = $&range_wakes"
.endc
.end
