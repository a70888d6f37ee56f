* BOBRA ramps bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* three ramps at 0.5 V/s, then three at 2 V/s, 1 s apart, first one 1 s after enable
.param ta=1 tb={ta+3.01+1} tc={tb+3.01+1} td={tc+3.01+1} te={td+0.76+1} tf={te+0.76+1} tend={tf+0.76+1}
vramp ramp 0 pwl(0 0
+ {ta} 0 {ta+3} 1.5 {ta+3.01} 0
+ {tb} 0 {tb+3} 1.5 {tb+3.01} 0
+ {tc} 0 {tc+3} 1.5 {tc+3.01} 0
+ {td} 0 {td+0.75} 1.5 {td+0.76} 0
+ {te} 0 {te+0.75} 1.5 {te+0.76} 0
+ {tf} 0 {tf+0.75} 1.5 {tf+0.76} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
* With chargeform at 1 the patch is its charge source across 25.2 nF, as in the cosim bench, the
* same circuit in Norton form. The gmin check uses it, because with abstol at 1e-17 Newton held the
* series source's branch current to 1e-17 A and the step stayed near 0.1 us. CI keeps the series
* form, whose trips stalled less often over mismatch samples.
.param chargeform=0
.if (chargeform == 1)
csense ramp sense 25.2n
vsense sense 0 0
fpiezo 0 lead vsense 1
cpiezo lead 0 25.2n
.else
cpiezo ramp lead 25.2n
.endif
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv
* pad and route to the macro, an estimate
* Without it ngspice stopped with "Timestep too small" at a trip of this deck at the slow corner.
cpad pie 0 200f

* EN and RANGE from kit inverters on VDDL, low range
.param tenable=1m
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 {vddl}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* routes from the host's logic to the macro's logic pins, an estimate of 100 um each
* Without them the run at slow stopped with "Timestep too small" at the trip of the first 2 V/s
* ramp on the flat extraction of the whole macro.
xrouteen en 0 cparasitic c=20f
xrouterange range 0 cparasitic c=20f
xroutewake wake 0 cparasitic c=20f

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam te={te}
.csparam tf={tf}
.csparam tend={tend}
.csparam patchform={chargeform}

.control
set num_threads=1
if patchform eq 1
  echo "patch as its charge source"
end
tran 10m $&tend

* windows from the EN edge and from each ramp
compose windowstarts values $&tenable $&ta $&tb $&tc $&td $&te $&tf
compose windowends values $&ta $&tb $&tc $&td $&te $&tf $&tend
.include $ROOT/benches/wake_windows.inc

* VF - VR at the end of the run, an analog figure beside the counts of mismatch samples
let vfvrend = 1000 * (v(xchan.vf)[length(time)-1] - v(xchan.vr)[length(time)-1])
echo "vf_vr_end_mv = $&vfvrend"
let enable_wakes = windowwakes[0]
let slow_wakes = windowwakes[1] + windowwakes[2] + windowwakes[3]
let fast_wakes = windowwoke[4] + windowwoke[5] + windowwoke[6]
echo "enable_wakes = $&enable_wakes"
echo "slow_wakes = $&slow_wakes"
echo "fast_wakes = $&fast_wakes"
.endc
.end
