* BOBRA threshold bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one test ramp after enable
* The ramp starts 0.4 s after enable, when VF and VR have come within a few millivolts of rest.
.param slope=1 start=0.4
vramp ramp 0 pwl(0 0 {start} 0 {start+1.5/slope} 1.5 {start+1.5/slope+10m} 0)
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

* EN and RANGE from kit inverters on VDDL
.param rangeb={vddl} tenable=1m
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 {rangeb}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam start={start}
.csparam tripdvdd={vdd-0.2}
.csparam patchform={chargeform}

.control
set num_threads=1
if patchform eq 1
  echo "patch as its charge source"
end

* brackets: the low range, then the high range around ten times the low result
* A threshold outside its bracket reads as the bracket's edge, which lies outside every row.
let result = vector(2)
let rsel = 0
let lo = 0.4
let hi = 2.4
while rsel lt 2
  if rsel eq 1
    alterparam rangeb = 0
    let lo = 7 * result[0]
    let hi = 13 * result[0]
  end
  let trial = 0
  while hi / lo gt 1.005
    let slope = sqrt(lo * hi)
    alterparam slope = $&slope
    reset

    * stop at the trip, or 9 ms after the top, before the ramp returns
    * The trip is taken where A, the trip stage's output, has fallen 0.2 V below VDD. A moves only
    * once the trip device carries less than its load, and the wake chain after it then follows
    * unconditionally. Stopping there ends a trial before the chain's fast edges, where ngspice can
    * stall. The ramps and channel benches judge WAKE itself.
    let stop = start + 1.5 / slope + 9m
    stop when v(xchan.xthreshold.a) lt $&tripdvdd
    tran 10m $&stop
    let woke = v(xchan.xthreshold.a)[length(time) - 1] lt tripdvdd
    let ended = time[length(time) - 1]

    * quiet from the EN edge to the ramp
    * A trip before the ramp would stop the trial there and read as a wake of the ramp.
    if ended lt start
      echo "trial ended at $&ended s, before the ramp, at slope $&slope"
      quit 1
    end
    * The second window, from the ramp to the end of the trial, only keeps the vectors from
    * being scalars, which ngspice cannot index.
    compose windowstarts values $&tenable $&start
    compose windowends values $&start $&ended
.include $ROOT/benches/wake_windows.inc
    if windowwakes[0] gt 0
      echo "wake before the ramp at slope $&slope"
      quit 1
    end

    * A trial that ngspice gave up on ends before both its stop and the trip, and must not read
    * as no wake.
    if woke eq 0
      if ended lt stop - 1m
        echo "trial ended at $&ended s, before the trip and before $&stop s, at slope $&slope"
        quit 1
      end
    end
    echo "range $&rsel trial $&trial slope $&slope V/s wake $&woke"
    if woke
      let hi = slope
    else
      let lo = slope
    end
    let trial = trial + 1
    destroy all
    delete all
  end
  let result[rsel] = sqrt(lo * hi)
  let rsel = rsel + 1
end

let low = result[0]
let high = result[1]
let ratio = high / low
echo "low_vps = $&low"
echo "high_vps = $&high"
echo "ratio = $&ratio"
.endc

.end
