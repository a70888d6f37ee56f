* BOBRA channel bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* 0.5 and 2 V/s on the low range, RANGE high while armed, 5 and 20 V/s on the high range, RANGE low
* again
* Each RANGE change comes 1 s after the last ramp returned, with the patch still, and is followed by
* 1 s with the patch still, in which WAKE must stay low.
.param tenable=1m ta=1 tb={ta+3.01+1} tswitch={tb+0.76+1} tc={tswitch+1} td={tc+0.31+1}
+ tback={td+0.085+1} tend={tback+1}
vramp ramp 0 pwl(0 0
+ {ta} 0 {ta+3} 1.5 {ta+3.01} 0
+ {tb} 0 {tb+0.75} 1.5 {tb+0.76} 0
+ {tc} 0 {tc+0.3} 1.5 {tc+0.31} 0
+ {td} 0 {td+0.075} 1.5 {td+0.085} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch+1u} 0 {tback} 0 {tback+1u} {vddl})
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam ta={ta}
.csparam tswitch={tswitch}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam tback={tback}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the EN edge, from each ramp and from each RANGE change
* The first window holds enable and the 0.5 V/s ramp, both of which must stay quiet.
compose windowstarts values $&tenable $&tb $&tswitch $&tc $&td $&tback
compose windowends values $&tb $&tswitch $&tc $&td $&tback $&tend
.include $ROOT/benches/wake_windows.inc
let right = (windowwakes[0] eq 0) + windowwoke[1] + (windowwakes[3] eq 0) + windowwoke[4]
let range_wakes = windowwakes[2] + windowwakes[5]
echo "right = $&right"
echo "range_wakes = $&range_wakes"
.endc
.end
