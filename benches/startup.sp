* BOBRA start-up bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo 0 lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN rises at 0.5 ms, low range
ven enb 0 pwl(0 {vddl} 0.5m {vddl} 0.501m 0)
vrange rangeb 0 {vddl}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}

.control
set num_threads=1
tran 2u 5m
meas tran enable when v(en)=halfvddl rise=1

* both core currents through their resistors, within 5 percent
let core = v(xchan.xreference.nres)
let corefinal = core[length(core) - 1]
let coreout = abs(core - corefinal) gt (0.05 * corefinal)
let ctat = v(xchan.xreference.cx)
let ctatfinal = ctat[length(ctat) - 1]
let ctatout = abs(ctat - ctatfinal) gt (0.05 * ctatfinal)
let coretime = vecmax((coreout + ctatout) * time)
meas tran coreatenable find v(xchan.xreference.nres) when v(en)=halfvddl rise=1
meas tran ctatatenable find v(xchan.xreference.cx) when v(en)=halfvddl rise=1

* sink current, by its gate within UT ln(1.05)
* The band takes n = 1 at 0 C, which is tighter than any real 5 percent.
let sinkgate = v(xchan.ipa)
let sinkfinal = sinkgate[length(sinkgate) - 1]
let sinkout = abs(sinkgate - sinkfinal) gt 1.15e-3
let sinktime = vecmax(sinkout * time)

let armedtime = vecmax(coretime) - enable
if sinktime gt coretime
  let armedtime = sinktime - enable
end
let armed_ms = 1000 * armedtime
let initial_pct = 100 * coreatenable / corefinal
if ctatatenable / ctatfinal gt coreatenable / corefinal
  let initial_pct = 100 * ctatatenable / ctatfinal
end
echo "core_ms = $&coretime"
echo "armed_ms = $&armed_ms"
echo "initial_pct = $&initial_pct"
.endc
.end
