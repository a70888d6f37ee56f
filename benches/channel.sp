* BOBRA channel bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* 0.5 and 2 V/s on the low range, RANGE high while armed, then 5 and 20 V/s on the high range
.param ta=1 tb={ta+3.01+1} tswitch={tb+0.76+0.5} tc={tb+0.76+1} td={tc+0.31+1} tend={td+0.085+0.5}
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
ven enb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
vrange rangeb 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch+1u} 0)
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend
meas tran peaka max v(wake) from=$&ta to=$&tb
meas tran peakb max v(wake) from=$&tb to=$&tc
meas tran peakc max v(wake) from=$&tc to=$&td
meas tran peakd max v(wake) from=$&td to=$&tend
let right = (peaka lt halfvddl) + (peakb gt halfvddl) + (peakc lt halfvddl) + (peakd gt halfvddl)
echo "right = $&right"
.endc
.end
