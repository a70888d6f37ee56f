* BOBRA fast impact bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* 1.5 V impacts at 1000 V/s that return as fast, one on each range
.param ta=0.5 tswitch=1 tb=1.5 tend=1.6
vramp ramp 0 pwl(0 0 {ta} 0 {ta+1.5m} 1.5 {ta+3m} 0 {tb} 0 {tb+1.5m} 1.5 {tb+3m} 0)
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
.csparam tswitch={tswitch}
.csparam tend={tend}

.control
set num_threads=1
tran 1m $&tend
meas tran peaka max v(wake) from=$&ta to=$&tswitch
meas tran peakb max v(wake) from=$&tb to=$&tend
let fast_wakes = (peaka gt halfvddl) + (peakb gt halfvddl)
echo "fast_wakes = $&fast_wakes"

* the shorter wake pulse, zero where an impact gave none
* The crossing measures fail where there is no wake, and are only read after a wake.
meas tran risea when v(wake)=halfvddl rise=1 from=$&ta to=$&tswitch
meas tran falla when v(wake)=halfvddl fall=1 from=$&ta to=$&tswitch
meas tran riseb when v(wake)=halfvddl rise=1 from=$&tb to=$&tend
meas tran fallb when v(wake)=halfvddl fall=1 from=$&tb to=$&tend
let wake_ms = 0
if fast_wakes eq 2
  let wake_ms = 1000 * (falla - risea)
  if fallb - riseb lt falla - risea
    let wake_ms = 1000 * (fallb - riseb)
  end
end
echo "wake_ms = $&wake_ms"
.endc
.end
