* BOBRA power-on bench

* macro netlist
.include spice/bobra_channel.spice

* VDD rises in 1 ms with EN already high, then dips to 1.5 V for 1 ms while armed
* VDDL is up before VDD rises. Of the two orders this is the harder case, because the EN inverter
* and the WAKE down-shifter are then live through the whole rise, so EN is high from the start
* and WAKE follows every move of the stage output. The dip falls and rises in 100 us.
.param tdip=0.5 tramp={tdip+1.2m+0.5} tend={tramp+0.76+0.5}
vdd vdd 0 pwl(0 0 1m {vdd} {tdip} {vdd} {tdip+0.1m} 1.5 {tdip+1.1m} 1.5 {tdip+1.2m} {vdd})
vddl vddl 0 {vddl}

* a 2 V/s ramp on the low range, 0.5 s after the dip
vramp ramp 0 pwl(0 0 {tramp} 0 {tramp+0.75} 1.5 {tramp+0.76} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN high and the low range from kit inverters on VDDL
ven enb 0 0
vrange rangeb vddl 0
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tdip={tdip}
.csparam tramp={tramp}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the start, from the dip and from the ramp
compose windowstarts values 0 $&tdip $&tramp
compose windowends values $&tdip $&tramp $&tend
.include $ROOT/benches/wake_windows.inc
let poweron_wakes = windowwakes[0]
let dip_wakes = windowwakes[1]
echo "wakes at power-on $&poweron_wakes, in the dip and after it $&dip_wakes"

let quiet_wakes = poweron_wakes + dip_wakes
let ramp_wakes = windowwoke[2]
echo "quiet_wakes = $&quiet_wakes"
echo "ramp_wakes = $&ramp_wakes"
.endc
.end
