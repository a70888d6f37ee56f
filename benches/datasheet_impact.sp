* BOBRA datasheet records

* corner, cells and macro netlist
.include corner.spice
.include cells.spice
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one 1.5 V ramp after enable
* The ramp starts 0.4 s after enable, when VF and VR have come within a few millivolts of rest.
* Every edge carries breakpoints at sixths of its length, so the time step follows a fast edge
* while it lasts.
.param slope=1e3 start=0.4 fall={1.5/slope}
.param edge={1.5/slope} top={start+1.5/slope}
vramp ramp 0 pwl(0 0
+ {start} 0 {start+edge/6} 0.25 {start+edge/3} 0.5 {start+edge/2} 0.75 {start+2*edge/3} 1
+ {start+5*edge/6} 1.25 {top} 1.5 {top+fall/6} 1.25 {top+fall/3} 1 {top+fall/2} 0.75
+ {top+2*fall/3} 0.5 {top+5*fall/6} 0.25 {top+fall} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
.param rangeb={vddl}
ven enb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
vrange rangeb 0 {rangeb}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam halfvddl={vddl/2}
.csparam start={start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* impact of 1e3 V/s on the low range that returns as fast
save v(pie) v(xchan.vf) v(xchan.vr) v(wake)
echo "impact: 1e3 V/s on the low range"
tran 1m 0.5 0.39
meas tran early max v(wake) from=0.39 to=$&start
meas tran peak max v(wake) from=$&start to=0.5
if early gt halfvddl
  echo "impact: WAKE high before the impact"
  quit 1
end
if peak lt halfvddl
  echo "impact: no wake"
  quit 1
end
meas tran wakerise when v(wake)=halfvddl rise=1 from=$&start to=0.5
meas tran wakefall when v(wake)=halfvddl fall=1 from=$&wakerise to=0.5
let delay_us = 1e6 * (wakerise - start)
let width_ms = 1e3 * (wakefall - wakerise)
echo "impact_delay_us = $&delay_us"
echo "impact_width_ms = $&width_ms"
wrdata impact.txt v(pie) v(xchan.vf) v(xchan.vr) v(wake)
echo "impact: wrote impact.txt"
destroy all
delete all

* WAKE delay against slope on both ranges, ramps as in the threshold bench
* Each run stops once WAKE rises, or 9 ms after the top of the ramp, before it returns in 10 ms.
compose lowslopes values 1.05 1.1 1.2 1.5 2 3 5 10 30 100 300 1e3 1e4 1e5
compose highslopes values 10.5 11 12 15 20 30 50 100 300 1e3 1e4 1e5
alterparam fall = 10m
let rsel = 0
while rsel lt 2
  if rsel eq 0
    let slopes = lowslopes
  else
    let slopes = highslopes
    alterparam rangeb = 0
  end
  let count = length(slopes)
  let index = 0
  while index lt count
    let slope = slopes[index]
    alterparam slope = $&slope
    reset
    let stop = start + 1.5 / slope + 9m
    save v(wake)
    stop when v(wake) gt $&halfvddl
    tran 10m $&stop
    meas tran early max v(wake) from=2m to=$&start
    if early gt halfvddl
      echo "delay: WAKE high before the ramp at $&slope V/s"
      quit 1
    end
    let woke = v(wake)[length(time) - 1] gt halfvddl
    if woke
      meas tran wakerise when v(wake)=halfvddl rise=1 from=$&start to=$&stop
      let delay_ms = 1e3 * (wakerise - start)
      echo "delay_record $&rsel $&slope $&delay_ms"
    else
      echo "delay_record $&rsel $&slope none"
    end
    destroy all
    delete all
    let index = index + 1
  end
  let rsel = rsel + 1
end
echo "delay: done"
.endc

.end
