* BOBRA counter co-simulation bench

* macro netlist
.include spice/bobra_channel.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* reset and enable, a 20 V/s test ramp on the high range, then 1e3 V/s impacts on the high and the low range
* The test ramp starts 0.4 s after enable, when VF and VR have come within a few millivolts of rest.
* RANGE falls 0.2 s after the second impact and the third follows 0.3 s later, so VF has settled
* on its single cell. Every impact edge carries breakpoints at sixths of its length.
.param slope=20 fast=1e3
.param rise={1.5/slope} edge={1.5/fast}
.param tenable=3m ta={tenable+0.4} tb={ta+rise+10m+0.3} tswitch={tb+0.2} tc={tswitch+0.3} tend={tc+20m}
vramp ramp 0 pwl(0 0
+ {ta} 0 {ta+rise} 1.5 {ta+rise+10m} 0
+ {tb} 0 {tb+edge/6} 0.25 {tb+edge/3} 0.5 {tb+edge/2} 0.75 {tb+2*edge/3} 1 {tb+5*edge/6} 1.25
+ {tb+edge} 1.5 {tb+7*edge/6} 1.25 {tb+4*edge/3} 1 {tb+3*edge/2} 0.75 {tb+5*edge/3} 0.5
+ {tb+11*edge/6} 0.25 {tb+2*edge} 0
+ {tc} 0 {tc+edge/6} 0.25 {tc+edge/3} 0.5 {tc+edge/2} 0.75 {tc+2*edge/3} 1 {tc+5*edge/6} 1.25
+ {tc+edge} 1.5 {tc+7*edge/6} 1.25 {tc+4*edge/3} 1 {tc+3*edge/2} 0.75 {tc+5*edge/3} 0.5
+ {tc+11*edge/6} 0.25 {tc+2*edge} 0)
* piezo patch: its charge source across 25.2 nF, behind 100 ohm of electrodes and leads, 100 Gohm
* leakage, the kit's pad clamps
* The source current is 25.2 nF times the slope of RAMP, the patch's open-circuit voltage, read
* through a copy of the capacitance. With RAMP in series with the patch, Newton held the source's
* branch current to abstol through 25.2 nF and stalled the step after every breakpoint.
csense ramp sense 25.2n
vsense sense 0 0
fpiezo 0 lead vsense 1
cpiezo lead 0 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN, RANGE and reset from kit inverters on VDDL
ven enb 0 pwl(0 {vddl} {tenable} {vddl} {tenable+1u} 0)
vrange rangeb 0 pwl(0 0 {tswitch} 0 {tswitch+1u} {vddl})
vreset resetb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1
xinvreset reset_n resetb vddl 0 sg13g2_inv_1

* 1 kHz clock with 1 us edges behind 1 kohm
* The counter is logic in d_cosim, so a kit buffer here would only add its edges to every period of
* the channel's transient. With one it took about 1.1 s of CPU a period at tt, without about 0.17 s.
vclock clock_source 0 pulse(0 {vddl} 0.5m 1u 1u 0.499m 1m)
rclock clock_source clock 1k

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

* counter inputs at VDDL/2
abridgein [clock reset_n wake range] [clock_logic reset_logic wake_logic range_logic] logicin
.model logicin adc_bridge in_low={vddl/2} in_high={vddl/2}

* event counter compiled by make cosim
acounter [clock_logic reset_logic wake_logic range_logic]
+ [low7 low6 low5 low4 low3 low2 low1 low0 high7 high6 high5 high4 high3 high2 high1 high0] counter
.model counter d_cosim simulation="$ROOT/build/cosim/bobra_counter_cosim.so"

* counts back to levels for the measurement
abridgeout [low7 low6 low5 low4 low3 low2 low1 low0 high7 high6 high5 high4 high3 high2 high1 high0]
+ [level_low7 level_low6 level_low5 level_low4 level_low3 level_low2 level_low1 level_low0
+ level_high7 level_high6 level_high5 level_high4 level_high3 level_high2 level_high1 level_high0] logicout
.model logicout dac_bridge out_low=0 out_high={vddl}

.csparam halfvddl={vddl/2}
.csparam tenable={tenable}
.csparam ta={ta}
.csparam tb={tb}
.csparam tswitch={tswitch}
.csparam tend={tend}
.csparam tcount={tend-1m}

.control
set num_threads=1

* stop where the counter library is missing
* d_cosim only warns when it can't load its library and then holds every output low.
set silent_fileio
fopen library $ROOT/build/cosim/bobra_counter_cosim.so
if $library < 0
  echo "no counter library in build/cosim, run make cosim"
  quit 1
end
fclose $library
unset silent_fileio

tran 10m $&tend

* counts from the returned bits
let low = 0
let high = 0
let bit = 0
while bit lt 8
  let weight = 2^bit
  let low = low + weight * (v(level_low$&bit) gt halfvddl)
  let high = high + weight * (v(level_high$&bit) gt halfvddl)
  let bit = bit + 1
end

* counts before each impact and at the end
meas tran low_start find low at=$&ta
meas tran high_start find high at=$&ta
meas tran low_slow find low at=$&tb
meas tran high_slow find high at=$&tb
meas tran low_fast find low at=$&tswitch
meas tran high_fast find high at=$&tswitch
* The last point may fall just short of tend, where a clock edge ends the run.
meas tran low_end find low at=$&tcount
meas tran high_end find high at=$&tcount

* rises of WAKE after enable
* Every rise of WAKE must match a count.
let awake = (v(wake) gt halfvddl) * (time gt tenable)
let points = length(awake)
let wake_rises = floor(mean(awake[1,points-1] * (1 - awake[0,points-2])) * (points - 1) + 0.5)

* figures: counts on their own range, on the other range, and rises of WAKE without a count
let count_high = high_slow
let fast_high = high_fast - high_slow
let fast_low = low_end - low_fast
let wrong_range = abs(low_fast - low_start) + abs(high_end - high_fast)
let uncounted = abs(wake_rises - low_end - high_end)
echo "count_high = $&count_high"
echo "fast_high = $&fast_high"
echo "fast_low = $&fast_low"
echo "wrong_range = $&wrong_range"
echo "uncounted = $&uncounted"
.endc
.end
