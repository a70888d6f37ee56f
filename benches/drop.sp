* BOBRA supply drop bench

* macro netlist
.include spice/bobra_channel.spice

* VDD falls 0.6 V in 10 ms, from the top of its range to the bottom, on each range, patch still
* The fall is 3.6 V to 3.0 V at every corner. VDD returns to 3.6 V over 0.5 s between the falls,
* slower than the falls, and the return is not judged. Each window runs 1 s from the start of its
* fall, longer than the longest stretch of WAKE.
.param vtop=3.6 vbottom=3.0
.param tfall1=0.5 trise1=1.5 tswitch=2.5 tfall2=3 tend=4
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
.csparam tfall2={tfall2}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* rises of WAKE
let high = v(wake) gt halfvddl
let points = length(high)
let rises = high[1,points-1] * (1 - high[0,points-2])
let risetime = time[1,points-1]

* wakes in each fall window, a WAKE still high at the window's end counting as one more
echo "counting wakes in the window of each fall"
let windowa = rises * (risetime ge tfall1) * (risetime lt tfall1 + 1)
let windowb = rises * (risetime ge tfall2) * (risetime le tend)
let wakesa = mean(windowa) * length(windowa)
let wakesb = mean(windowb) * length(windowb)
meas tran enda find v(wake) at=$&trise1
meas tran endb find v(wake) at=$&tend
let higha = enda gt halfvddl
let highb = endb gt halfvddl
echo "low range: $&wakesa rises, WAKE high at the end $&higha"
echo "high range: $&wakesb rises, WAKE high at the end $&highb"
let fall_wakes = wakesa + higha + wakesb + highb
echo "fall_wakes = $&fall_wakes"
.endc
.end
