* BOBRA supply step bench

* macro netlist
.include spice/bobra_channel.spice

* VDD falls 0.2 V in 10 ms and rises back, inside 3.0 to 3.6 V, on each range with the patch still
.param vtop={min(vdd+0.2, 3.6)} vbottom={vtop-0.2}
.param tfall1=0.5 trise1=1.5 tswitch=2.5 tfall2=3 trise2=4 tend=5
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
ven enb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
vrange rangeb 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch+1u} 0)
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tfall1={tfall1}
.csparam trise1={trise1}
.csparam tswitch={tswitch}
.csparam tfall2={tfall2}
.csparam trise2={trise2}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend
meas tran peaka max v(wake) from=$&tfall1 to=$&trise1
meas tran peakb max v(wake) from=$&trise1 to=$&tswitch
meas tran peakc max v(wake) from=$&tfall2 to=$&trise2
meas tran peakd max v(wake) from=$&trise2 to=$&tend
let fall_wakes = (peaka gt halfvddl) + (peakc gt halfvddl)
let rise_wakes = (peakb gt halfvddl) + (peakd gt halfvddl)
echo "fall_wakes = $&fall_wakes"
echo "rise_wakes = $&rise_wakes"
.endc
.end
