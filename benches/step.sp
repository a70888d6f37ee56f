* BOBRA step bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one edge at 1e4 V/s, 0.4 s after enable
* With hold at 0 the edge returns as fast, an impact. With hold at 1 PIE stays at the height, a step
* that does not return. With height at -1.5 V and hold at 0 the impact falls first, the pad clamp
* holds PIE near -0.6 V, and the return edge leaves PIE about 0.9 V higher than it started, a
* rising step that does not return. VF then sits clamped above VDD until the sinks discharge it,
* which is the longest WAKE.
.param height=0.1 hold=0 slope=1e4 start=0.4 edge={abs(height)/slope}
vramp ramp 0 pwl(0 0 {start} 0 {start+edge/2} {height/2} {start+edge} {height}
+ {start+3*edge/2} {height*(1-hold/2)} {start+2*edge} {height*hold})
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL, low range
.param tenable=1m
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 {vddl}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam start={start}

.control
set num_threads=1

* smallest impact and smallest step that wake, each bisected to 1 percent
* Each trial runs from EN low to 0.3 s after its edge, which outlasts the stretch of WAKE after an
* impact. A step holds VF up for longer, so a trial counts any rise of WAKE after the edge.
let smallest = vector(2)
let largestquiet = vector(2)
let form = 0
while form lt 2
  alterparam hold = $&form
  let lo = 0.05
  let hi = 1.5
  let trial = 0
  while hi / lo gt 1.01
    let height = sqrt(lo * hi)
    alterparam height = $&height
    reset
    let stop = start + 0.3
    tran 1m $&stop
    compose windowstarts values $&tenable $&start
    compose windowends values $&start $&stop
.include $ROOT/benches/wake_windows.inc
    if windowwakes[0] gt 0
      echo "wake before the edge of $&height V"
      quit 1
    end
    let woke = windowrises[1] gt 0
    echo "hold $&form trial $&trial height $&height V wake $&woke"
    if woke
      let hi = height
    else
      let lo = height
    end
    let trial = trial + 1
    destroy all
  end
  * a bracket edge that never flipped is no result
  if hi ge 1.5
    echo "no wake up to 1.5 V with hold $&form"
    quit 1
  end
  let smallest[form] = hi
  let largestquiet[form] = lo
  let form = form + 1
end
let smallest_impact_v = smallest[0]
let largest_quiet_impact_v = largestquiet[0]
let smallest_step_v = smallest[1]
let largest_quiet_step_v = largestquiet[1]

* longest WAKE, after a falling impact of 1.5 V
* WAKE must rise at the return edge and fall within 3 s.
alterparam hold = 0
alterparam height = -1.5
reset
let stop = start + 3
tran 1m $&stop
compose windowstarts values $&tenable $&start
compose windowends values $&start $&stop
.include $ROOT/benches/wake_windows.inc
if windowwoke[1] eq 0
  echo "no single WAKE pulse that ended within 3 s of the falling impact"
  quit 1
end
meas tran longrise when v(wake)=halfvddl rise=1 from=$&start
meas tran longfall when v(wake)=halfvddl fall=1 from=$&longrise
let longest_wake_s = longfall - longrise

echo "largest_quiet_impact_v = $&largest_quiet_impact_v"
echo "smallest_impact_v = $&smallest_impact_v"
echo "largest_quiet_step_v = $&largest_quiet_step_v"
echo "smallest_step_v = $&smallest_step_v"
echo "longest_wake_s = $&longest_wake_s"
.endc
.end
