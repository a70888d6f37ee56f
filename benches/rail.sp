* BOBRA supply step bench

* macro netlist
.include spice/bobra_channel.spice

* VDD falls 0.2 V in 10 ms and rises back, inside 3.0 to 3.6 V, on each range with the patch still
* RANGE changes between the two ranges' steps, 1 s after the rise and 0.5 s before the next fall.
.param vtop={min(vdd+0.2, 3.6)} vbottom={vtop-0.2}
.param tenable=1m tfall1=0.5 trise1=1.5 tswitch=2.5 tfall2=3 trise2=4 tend=5
vdd vdd 0 pwl(0 {vtop} {tfall1} {vtop} {tfall1+10m} {vbottom} {trise1} {vbottom} {trise1+10m} {vtop}
+ {tfall2} {vtop} {tfall2+10m} {vbottom} {trise2} {vbottom} {trise2+10m} {vtop})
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
.csparam trise2={trise2}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the EN edge, from each step of VDD and from the RANGE change
compose windowstarts values $&tenable $&tfall1 $&trise1 $&tswitch $&tfall2 $&trise2
compose windowends values $&tfall1 $&trise1 $&tswitch $&tfall2 $&trise2 $&tend
.include $ROOT/benches/wake_windows.inc
let enable_wakes = windowwakes[0]
let fall_wakes = windowwakes[1] + windowwakes[4]
let rise_wakes = windowwakes[2] + windowwakes[5]
let range_wakes = windowwakes[3]
echo "enable_wakes = $&enable_wakes"
echo "fall_wakes = $&fall_wakes"
echo "rise_wakes = $&rise_wakes"
echo "range_wakes = $&range_wakes"
.endc
.end
