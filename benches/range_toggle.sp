* BOBRA RANGE toggle bench

* This bench decides the keep-out of the logic lines in the drawn macro. Each RANGE edge swings
* RANGE_HV and RANGEB_HV across 3.3 V, and ENB_HV and WAKE_HV share their channels. Charge
* coupled from these lines onto VF, VR, IPA, IS or the stage's nodes A, B, X, Y, Z and KICK would
* stretch a false WAKE of 12 ms or more. With the patch still the macro must not wake at all.

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* RANGE high at enable, then four changes while armed
* The high range settles VF within a few 4 ms time constants, so the first change comes at 60 ms
* with VF at rest. Each change is followed by 40 ms, three times the shortest stretch, and the
* last by 60 ms.
.param tenable=1m t1=60m t2=100m t3=140m t4=180m tend=240m
* patch still: no ramp behind the 25.2 nF
vramp ramp 0 0
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 pwl(0 0 {t1} 0 {t1+1u} {vddl} {t2} {vddl} {t2+1u} 0 {t3} 0 {t3+1u} {vddl} {t4} {vddl} {t4+1u} 0)
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam tend={tend}

.control
set num_threads=1
save v(wake) v(xchan.vf) v(xchan.vr)
tran 1m $&tend

* windows from the EN edge and from each RANGE change
compose windowstarts values $&tenable $&t1 $&t2 $&t3 $&t4
compose windowends values $&t1 $&t2 $&t3 $&t4 $&tend
.include $ROOT/benches/wake_windows.inc

* rises of WAKE in every window, and a WAKE still high at the end of any window
let toggle_wakes = floor(mean(windowwakes) * length(windowwakes) + 0.5)
let vf_vr_mv = 1000 * (v(xchan.vf)[length(time) - 1] - v(xchan.vr)[length(time) - 1])
echo "toggle_wakes = $&toggle_wakes"
echo "vf_minus_vr_mv = $&vf_vr_mv"
.endc
.end
