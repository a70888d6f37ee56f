* BOBRA supply current bench

* macro netlist
.include spice/bobra_channel.spice

* supplies, the macro's rail apart from the pad clamps
vdd vdd 0 {vdd}
vddesd vddesd 0 {vdd}
vddl vddl 0 {vddl}

* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo 0 lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vddesd pie 0 diodevdd_2kv
xesdlow vddesd pie 0 diodevss_2kv

* power-down on the low range, then the high range, then armed on both
ven enb 0 pwl(0 {vddl} 0.1 {vddl} 0.10001 0)
vrange rangeb 0 pwl(0 {vddl} 0.05 {vddl} 0.05001 0 0.6 0 0.60001 {vddl})
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.control
set num_threads=1
tran 1m 1.1
meas tran offlow avg i(vdd) from=0.02 to=0.05
meas tran offhigh avg i(vdd) from=0.07 to=0.1
meas tran onhigh avg i(vdd) from=0.45 to=0.6
meas tran onlow avg i(vdd) from=0.95 to=1.1
let powerdown_na = -1e9 * offlow
if offhigh lt offlow
  let powerdown_na = -1e9 * offhigh
end
let armed_na = -1e9 * onlow
if onhigh lt onlow
  let armed_na = -1e9 * onhigh
end
echo "powerdown_na = $&powerdown_na"
echo "armed_na = $&armed_na"
.endc
.end
