* BOBRA fast impact bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* 1.5 V impacts at 1e3, 1e4 and 1e5 V/s that return as fast, on the low range, then on the high range
* Each impact is followed by 0.3 s, enough for the wake stretch and the recovery of VF to end.
* Every edge carries breakpoints at sixths of its length, so the time step follows a 15 us edge
* while it lasts and grows back to the 10 ms maximum in the quiet time.
.param slopea=1e3 slopeb=1e4 slopec=1e5
.param edgea={1.5/slopea} edgeb={1.5/slopeb} edgec={1.5/slopec}
.param ta=0.5 tb={ta+0.3} tc={tb+0.3} tswitch={tc+0.3} td={tswitch+0.3} te={td+0.3} tf={te+0.3}
+ tend={tf+0.3}
vramp ramp 0 pwl(0 0
+ {ta} 0 {ta+edgea/6} 0.25 {ta+edgea/3} 0.5 {ta+edgea/2} 0.75 {ta+2*edgea/3} 1 {ta+5*edgea/6} 1.25
+ {ta+edgea} 1.5 {ta+7*edgea/6} 1.25 {ta+4*edgea/3} 1 {ta+3*edgea/2} 0.75 {ta+5*edgea/3} 0.5
+ {ta+11*edgea/6} 0.25 {ta+2*edgea} 0
+ {tb} 0 {tb+edgeb/6} 0.25 {tb+edgeb/3} 0.5 {tb+edgeb/2} 0.75 {tb+2*edgeb/3} 1 {tb+5*edgeb/6} 1.25
+ {tb+edgeb} 1.5 {tb+7*edgeb/6} 1.25 {tb+4*edgeb/3} 1 {tb+3*edgeb/2} 0.75 {tb+5*edgeb/3} 0.5
+ {tb+11*edgeb/6} 0.25 {tb+2*edgeb} 0
+ {tc} 0 {tc+edgec/6} 0.25 {tc+edgec/3} 0.5 {tc+edgec/2} 0.75 {tc+2*edgec/3} 1 {tc+5*edgec/6} 1.25
+ {tc+edgec} 1.5 {tc+7*edgec/6} 1.25 {tc+4*edgec/3} 1 {tc+3*edgec/2} 0.75 {tc+5*edgec/3} 0.5
+ {tc+11*edgec/6} 0.25 {tc+2*edgec} 0
+ {td} 0 {td+edgea/6} 0.25 {td+edgea/3} 0.5 {td+edgea/2} 0.75 {td+2*edgea/3} 1 {td+5*edgea/6} 1.25
+ {td+edgea} 1.5 {td+7*edgea/6} 1.25 {td+4*edgea/3} 1 {td+3*edgea/2} 0.75 {td+5*edgea/3} 0.5
+ {td+11*edgea/6} 0.25 {td+2*edgea} 0
+ {te} 0 {te+edgeb/6} 0.25 {te+edgeb/3} 0.5 {te+edgeb/2} 0.75 {te+2*edgeb/3} 1 {te+5*edgeb/6} 1.25
+ {te+edgeb} 1.5 {te+7*edgeb/6} 1.25 {te+4*edgeb/3} 1 {te+3*edgeb/2} 0.75 {te+5*edgeb/3} 0.5
+ {te+11*edgeb/6} 0.25 {te+2*edgeb} 0
+ {tf} 0 {tf+edgec/6} 0.25 {tf+edgec/3} 0.5 {tf+edgec/2} 0.75 {tf+2*edgec/3} 1 {tf+5*edgec/6} 1.25
+ {tf+edgec} 1.5 {tf+7*edgec/6} 1.25 {tf+4*edgec/3} 1 {tf+3*edgec/2} 0.75 {tf+5*edgec/3} 0.5
+ {tf+11*edgec/6} 0.25 {tf+2*edgec} 0)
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
.csparam slopea={slopea}
.csparam slopeb={slopeb}
.csparam slopec={slopec}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam tswitch={tswitch}
.csparam td={td}
.csparam te={te}
.csparam tf={tf}
.csparam tend={tend}

.control
set num_threads=1
tran 10m $&tend

* rises of WAKE, one window an impact
let high = v(wake) gt halfvddl
let points = length(high)
let rises = high[1,points-1] * (1 - high[0,points-2])
let risetime = time[1,points-1]
compose starts values $&ta $&tb $&tc $&td $&te $&tf
compose ends values $&tb $&tc $&tswitch $&te $&tf $&tend
compose slopes values $&slopea $&slopeb $&slopec $&slopea $&slopeb $&slopec

* wakes and the shortest WAKE pulse, zero where an impact gave none
* A pulse is measured only after its rise has been found, and one still high at the end of its
* window counts to that end, so no crossing measure can fail.
let fast_wakes = 0
let wake_ms = 1e3
let impact = 0
while impact lt 6
  let windowstart = starts[impact]
  let windowend = ends[impact]
  let slope = slopes[impact]
  let inside = (risetime ge windowstart) * (risetime lt windowend)
  let woke = vecmax(rises * inside) gt 0
  let width_ms = 0
  if woke
    meas tran wakerise when v(wake)=halfvddl rise=1 from=$&windowstart to=$&windowend
    meas tran endlevel find v(wake) at=$&windowend
    if endlevel gt halfvddl
      let width_ms = 1e3 * (windowend - wakerise)
    else
      meas tran wakefall when v(wake)=halfvddl fall=1 from=$&wakerise to=$&windowend
      let width_ms = 1e3 * (wakefall - wakerise)
    end
  end
  if width_ms lt wake_ms
    let wake_ms = width_ms
  end
  let fast_wakes = fast_wakes + woke
  echo "impact at $&slope V/s from $&windowstart s wake $&woke pulse $&width_ms ms"
  let impact = impact + 1
end

echo "fast_wakes = $&fast_wakes"
echo "wake_ms = $&wake_ms"
.endc
.end
