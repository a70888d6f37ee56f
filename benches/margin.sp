* BOBRA slope margin bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* test ramps 20 percent beyond the specification's, on the low range, then on the high range
* 0.6 and 1.67 V/s on the low range, 6 and 16.7 V/s on the high range, three of each. Every ramp
* rises 1.5 V, returns in 10 ms and rests 1 s. RANGE goes high 0.5 s before the first high ramp, with the patch still,
* and WAKE must stay low from there to that ramp.
.param lowslow=0.6 lowfast=1.67 highslow=6 highfast=16.7
.param tenable=1m ta=1 tb={ta+1.5/lowslow+1.01} tc={tb+1.5/lowslow+1.01} td={tc+1.5/lowslow+1.01}
+ te={td+1.5/lowfast+1.01} tf={te+1.5/lowfast+1.01}
+ tswitch={tf+1.5/lowfast+0.51} tg={tf+1.5/lowfast+1.01}
+ th={tg+1.5/highslow+1.01} ti={th+1.5/highslow+1.01}
+ tj={ti+1.5/highslow+1.01} tk={tj+1.5/highfast+1.01} tl={tk+1.5/highfast+1.01}
+ tend={tl+1.5/highfast+1.01}
vramp ramp 0 pwl(0 0
+ {ta} 0 {ta+1.5/lowslow} 1.5 {ta+1.5/lowslow+10m} 0
+ {tb} 0 {tb+1.5/lowslow} 1.5 {tb+1.5/lowslow+10m} 0
+ {tc} 0 {tc+1.5/lowslow} 1.5 {tc+1.5/lowslow+10m} 0
+ {td} 0 {td+1.5/lowfast} 1.5 {td+1.5/lowfast+10m} 0
+ {te} 0 {te+1.5/lowfast} 1.5 {te+1.5/lowfast+10m} 0
+ {tf} 0 {tf+1.5/lowfast} 1.5 {tf+1.5/lowfast+10m} 0
+ {tg} 0 {tg+1.5/highslow} 1.5 {tg+1.5/highslow+10m} 0
+ {th} 0 {th+1.5/highslow} 1.5 {th+1.5/highslow+10m} 0
+ {ti} 0 {ti+1.5/highslow} 1.5 {ti+1.5/highslow+10m} 0
+ {tj} 0 {tj+1.5/highfast} 1.5 {tj+1.5/highfast+10m} 0
+ {tk} 0 {tk+1.5/highfast} 1.5 {tk+1.5/highfast+10m} 0
+ {tl} 0 {tl+1.5/highfast} 1.5 {tl+1.5/highfast+10m} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch+1u} 0)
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
.csparam te={te}
.csparam tf={tf}
.csparam tg={tg}
.csparam th={th}
.csparam ti={ti}
.csparam tj={tj}
.csparam tk={tk}
.csparam tl={tl}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the EN edge, from each ramp and from the RANGE change
compose windowstarts values $&tenable $&ta $&tb $&tc $&td $&te $&tf $&tswitch $&tg $&th $&ti $&tj $&tk $&tl
compose windowends values $&ta $&tb $&tc $&td $&te $&tf $&tswitch $&tg $&th $&ti $&tj $&tk $&tl $&tend
.include $ROOT/benches/wake_windows.inc

* VF - VR at the end of the run, an analog figure beside the counts of mismatch samples
let vfvrend = 1000 * (v(xchan.vf)[length(time)-1] - v(xchan.vr)[length(time)-1])
echo "vf_vr_end_mv = $&vfvrend"
let enable_wakes = windowwakes[0]
let low_slow_wakes = windowwakes[1] + windowwakes[2] + windowwakes[3]
let low_fast_wakes = windowwoke[4] + windowwoke[5] + windowwoke[6]
let range_wakes = windowwakes[7]
let high_slow_wakes = windowwakes[8] + windowwakes[9] + windowwakes[10]
let high_fast_wakes = windowwoke[11] + windowwoke[12] + windowwoke[13]

echo "enable_wakes = $&enable_wakes"
echo "low_slow_wakes = $&low_slow_wakes"
echo "low_fast_wakes = $&low_fast_wakes"
echo "range_wakes = $&range_wakes"
echo "high_slow_wakes = $&high_slow_wakes"
echo "high_fast_wakes = $&high_fast_wakes"
.endc
.end
