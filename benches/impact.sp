* BOBRA fast impact bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* a 0.05 V and a 0.3 V impact at 1e4 V/s that return as fast, then 1.5 V impacts at 1e3, 1e4 and
* 1e5 V/s, all on the low range, then the 1.5 V impacts on the high range
* VF must rise by the stage's trip offset, about 0.1 V, so the 0.05 V impact must not wake and the
* 0.3 V impact must. They come first, from rest, since VF still recovers from the return edge of a
* 1.5 V impact 0.3 s later. Each impact is followed by 0.3 s, enough for the wake stretch and the
* recovery of VF to end, and the RANGE change by 0.3 s with the patch still.
* Every edge carries breakpoints at sixths of its length, so the time step follows a 15 us edge
* while it lasts and grows back to the 10 ms maximum in the quiet time.
.param slopea=1e3 slopeb=1e4 slopec=1e5 quiet=0.05 small=0.3
.param edgea={1.5/slopea} edgeb={1.5/slopeb} edgec={1.5/slopec} edgeq={quiet/slopeb}
+ edgew={small/slopeb}
.param tenable=1m tq=0.5 tw={tq+0.3} ta={tw+0.3} tb={ta+0.3} tc={tb+0.3} tswitch={tc+0.3}
+ td={tswitch+0.3} te={td+0.3} tf={te+0.3} tend={tf+0.3}
vramp ramp 0 pwl(0 0
+ {tq} 0 {tq+edgeq/6} {quiet/6} {tq+edgeq/3} {quiet/3} {tq+edgeq/2} {quiet/2} {tq+2*edgeq/3} {2*quiet/3} {tq+5*edgeq/6} {5*quiet/6} {tq+edgeq} {quiet}
+ {tq+7*edgeq/6} {5*quiet/6} {tq+4*edgeq/3} {2*quiet/3} {tq+3*edgeq/2} {quiet/2} {tq+5*edgeq/3} {quiet/3} {tq+11*edgeq/6} {quiet/6} {tq+2*edgeq} 0
+ {tw} 0 {tw+edgew/6} {small/6} {tw+edgew/3} {small/3} {tw+edgew/2} {small/2} {tw+2*edgew/3} {2*small/3} {tw+5*edgew/6} {5*small/6} {tw+edgew} {small}
+ {tw+7*edgew/6} {5*small/6} {tw+4*edgew/3} {2*small/3} {tw+3*edgew/2} {small/2} {tw+5*edgew/3} {small/3} {tw+11*edgew/6} {small/6} {tw+2*edgew} 0
+ {ta} 0 {ta+edgea/6} 0.25 {ta+edgea/3} 0.5 {ta+edgea/2} 0.75 {ta+2*edgea/3} 1 {ta+5*edgea/6} 1.25 {ta+edgea} 1.5
+ {ta+7*edgea/6} 1.25 {ta+4*edgea/3} 1 {ta+3*edgea/2} 0.75 {ta+5*edgea/3} 0.5 {ta+11*edgea/6} 0.25 {ta+2*edgea} 0
+ {tb} 0 {tb+edgeb/6} 0.25 {tb+edgeb/3} 0.5 {tb+edgeb/2} 0.75 {tb+2*edgeb/3} 1 {tb+5*edgeb/6} 1.25 {tb+edgeb} 1.5
+ {tb+7*edgeb/6} 1.25 {tb+4*edgeb/3} 1 {tb+3*edgeb/2} 0.75 {tb+5*edgeb/3} 0.5 {tb+11*edgeb/6} 0.25 {tb+2*edgeb} 0
+ {tc} 0 {tc+edgec/6} 0.25 {tc+edgec/3} 0.5 {tc+edgec/2} 0.75 {tc+2*edgec/3} 1 {tc+5*edgec/6} 1.25 {tc+edgec} 1.5
+ {tc+7*edgec/6} 1.25 {tc+4*edgec/3} 1 {tc+3*edgec/2} 0.75 {tc+5*edgec/3} 0.5 {tc+11*edgec/6} 0.25 {tc+2*edgec} 0
+ {td} 0 {td+edgea/6} 0.25 {td+edgea/3} 0.5 {td+edgea/2} 0.75 {td+2*edgea/3} 1 {td+5*edgea/6} 1.25 {td+edgea} 1.5
+ {td+7*edgea/6} 1.25 {td+4*edgea/3} 1 {td+3*edgea/2} 0.75 {td+5*edgea/3} 0.5 {td+11*edgea/6} 0.25 {td+2*edgea} 0
+ {te} 0 {te+edgeb/6} 0.25 {te+edgeb/3} 0.5 {te+edgeb/2} 0.75 {te+2*edgeb/3} 1 {te+5*edgeb/6} 1.25 {te+edgeb} 1.5
+ {te+7*edgeb/6} 1.25 {te+4*edgeb/3} 1 {te+3*edgeb/2} 0.75 {te+5*edgeb/3} 0.5 {te+11*edgeb/6} 0.25 {te+2*edgeb} 0
+ {tf} 0 {tf+edgec/6} 0.25 {tf+edgec/3} 0.5 {tf+edgec/2} 0.75 {tf+2*edgec/3} 1 {tf+5*edgec/6} 1.25 {tf+edgec} 1.5
+ {tf+7*edgec/6} 1.25 {tf+4*edgec/3} 1 {tf+3*edgec/2} 0.75 {tf+5*edgec/3} 0.5 {tf+11*edgec/6} 0.25 {tf+2*edgec} 0)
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
.csparam slopea={slopea}
.csparam slopeb={slopeb}
.csparam slopec={slopec}
.csparam tenable={tenable}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam tq={tq}
.csparam tw={tw}
.csparam tswitch={tswitch}
.csparam td={td}
.csparam te={te}
.csparam tf={tf}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* windows from the EN edge, from each impact and from the RANGE change
compose windowstarts values $&tenable $&tq $&tw $&ta $&tb $&tc $&tswitch $&td $&te $&tf
compose windowends values $&tq $&tw $&ta $&tb $&tc $&tswitch $&td $&te $&tf $&tend
.include $ROOT/benches/wake_windows.inc
let enable_wakes = windowwakes[0]
let small_quiet_wakes = windowwakes[1]
let small_wakes = windowwoke[2]
let range_wakes = windowwakes[6]

* wakes of the six 1.5 V impacts and the shortest WAKE pulse, zero where an impact gave none
* A pulse is measured only in a window that woke, where WAKE rose once and fell again, so no
* crossing measure can fail.
compose impacts values 3 4 5 7 8 9
compose slopes values $&slopea $&slopeb $&slopec $&slopea $&slopeb $&slopec
let fast_wakes = 0
let wake_ms = 1e3
let impact = 0
while impact lt 6
  let window = impacts[impact]
  let windowstart = windowstarts[window]
  let windowend = windowends[window]
  let slope = slopes[impact]
  let woke = windowwoke[window]
  let width_ms = 0
  if woke
    meas tran wakerise when v(wake)=halfvddl rise=1 from=$&windowstart to=$&windowend
    meas tran wakefall when v(wake)=halfvddl fall=1 from=$&wakerise to=$&windowend
    let width_ms = 1e3 * (wakefall - wakerise)
  end
  if width_ms lt wake_ms
    let wake_ms = width_ms
  end
  let fast_wakes = fast_wakes + woke
  echo "impact at $&slope V/s from $&windowstart s wake $&woke pulse $&width_ms ms"
  let impact = impact + 1
end

echo "enable_wakes = $&enable_wakes"
echo "fast_wakes = $&fast_wakes"
echo "wake_ms = $&wake_ms"
echo "small_quiet_wakes = $&small_quiet_wakes"
echo "small_wakes = $&small_wakes"
echo "range_wakes = $&range_wakes"
.endc
.end
