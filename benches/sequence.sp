* BOBRA power sequencing bench

* macro netlist
.include spice/bobra_channel.spice

* case 1: VDD rises in 1 ms with VDDL at 0 V and EN low, VDDL follows, then EN, then a 2 V/s ramp
* case 2: armed, VDDL falls in 1 ms, stays at 0 V for 20 ms and returns in 1 ms with EN high, then
* a 2 V/s ramp
* VDDL from a regulator on the 3.3 V rail arrives after VDD, so the macro first sees VDD alone.
* EN's inverter sits on VDDL, so EN is low while VDDL is absent and falls with VDDL in case 2.
.param tlogic=50m tenable=0.1 tramp1={tenable+1} tdrop={tramp1+0.76+0.5}
.param treturn={tdrop+21m} tramp2={treturn+1m+1} tend={tramp2+0.76+0.5}
vdd vdd 0 pwl(0 0 1m {vdd})
vddl vddl 0 pwl(0 0 {tlogic} 0 {tlogic+1m} {vddl} {tdrop} {vddl} {tdrop+1m} 0
+ {treturn} 0 {treturn+1m} {vddl})

* pad clamps on their own source, so that i(vdd) is the macro's rail alone
vddesd vddesd 0 pwl(0 0 1m {vdd})

* 2 V/s ramps on the low range, 1 s after enable and 1 s after VDDL returns
vramp ramp 0 pwl(0 0 {tramp1} 0 {tramp1+0.75} 1.5 {tramp1+0.76} 0
+ {tramp2} 0 {tramp2+0.75} 1.5 {tramp2+0.76} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vddesd pie 0 diodevdd_2kv
xesdlow vddesd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL, low range
* The input of EN's inverter follows VDDL's first rise, so EN is low until the input falls.
ven enb 0 pwl(0 0 {tlogic} 0 {tlogic+1m} {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb vddl 0
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam halfvdd={vdd/2}
.csparam tlogic={tlogic}
.csparam tenable={tenable}
.csparam tramp1={tramp1}
.csparam tdrop={tdrop}
.csparam treturn={treturn}
.csparam tramp2={tramp2}
.csparam tend={tend}

.control
set num_threads=1
save v(wake) v(vddl) i(vdd) v(xchan.en_hv) v(xchan.enb_hv)
echo "simulating both cases for $&tend s"
* The 1 ms step limit resolves the 1 ms rail ramps and the short pulses that they could cause.
tran 1m $&tend 0 1m
echo "transient done"

* case 1, VDD alone
meas tran absentcurrent avg i(vdd) from=20m to=45m
meas tran absenten find v(xchan.en_hv) at=45m
meas tran absentenb find v(xchan.enb_hv) at=45m
let absent_na = -1e9 * absentcurrent
echo "VDD alone: EN_HV $&absenten V, ENB_HV $&absentenb V"

* rises of WAKE
let high = v(wake) gt halfvddl
let points = length(high)
let rises = high[1,points-1] * (1 - high[0,points-2])
let risetime = time[1,points-1]

* level of WAKE at the end of each window
meas tran endreturn find v(wake) at=$&tramp1
meas tran endramp1 find v(wake) at=$&tdrop
meas tran enddropout find v(wake) at=$&tramp2
meas tran endramp2 find v(wake) at=$&tend
let highreturn = endreturn gt halfvddl
let highramp1 = endramp1 gt halfvddl
let highdropout = enddropout gt halfvddl
let highramp2 = endramp2 gt halfvddl

* case 1 windows, from the VDDL edge and from the ramp
let returnwindow = rises * (risetime ge tlogic) * (risetime lt tramp1)
let ramp1window = rises * (risetime ge tramp1) * (risetime lt tdrop)
let return_wakes = mean(returnwindow) * length(returnwindow) + highreturn
let ramp_wakes = mean(ramp1window) * length(ramp1window) * (1 - highramp1)
echo "case 1: WAKE at the ends of its windows $&endreturn V and $&endramp1 V"

* case 2 windows, from the VDDL fall and from the ramp
let dropoutwindow = rises * (risetime ge tdrop) * (risetime lt tramp2)
let ramp2window = rises * (risetime ge tramp2)
let dropout_wakes = mean(dropoutwindow) * length(dropoutwindow) + highdropout
let dropout_ramp_wakes = mean(ramp2window) * length(ramp2window) * (1 - highramp2)
echo "case 2: WAKE at the ends of its windows $&enddropout V and $&endramp2 V"

* power-down after the VDDL fall, from the first fall of EN_HV through VDD/2
let enlow = (v(xchan.en_hv) lt halfvdd) * (time ge tdrop)
let powerdowntime = vecmin(time * enlow + tend * (1 - enlow)) - tdrop
let powerdown_ms = 1000 * powerdowntime
echo "case 2: EN_HV falls $&powerdown_ms ms after VDDL starts to fall"

* peak of WAKE from each rise of VDDL to the next edge
meas tran peakreturn max v(wake) from=$&tlogic to=$&tenable
meas tran peakdropout max v(wake) from=$&treturn to=$&tramp2
let wake_peak_v = peakreturn
if peakdropout gt peakreturn
  let wake_peak_v = peakdropout
end

echo "absent_na = $&absent_na"
echo "return_wakes = $&return_wakes"
echo "ramp_wakes = $&ramp_wakes"
echo "wake_peak_v = $&wake_peak_v"
echo "dropout_wakes = $&dropout_wakes"
echo "dropout_ramp_wakes = $&dropout_ramp_wakes"
.endc
.end
