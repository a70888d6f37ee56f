* BOBRA diode array current bench

* armed array biased from a bench current source
* IPA takes 0.9 nA, the share of one array in the channel.
xdut vdd vss vf ipa enb range rangeb bobra_diode_array
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
venb enb 0 dc 0
iipa vdd ipa dc 0.9n

* low range, high range, then the low range again with VF 0.2 V below VDD
* With VF at VDD the selected diodes carry almost nothing, so the VF current is that of the sinks.
* The DC values hold VF 0.3 V below VDD, near rest at tt, for the AC runs.
vvf vf 0 dc {vdd - 0.3} ac 1 pwl(0 {vdd} 10m {vdd} 10.01m {vdd - 0.2})
vrange range 0 dc 0 pwl(0 0 5m 0 5.001m {vdd} 10m {vdd} 10.001m 0)
vrangeb rangeb 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.001m 0 10m 0 10.001m {vdd})

.csparam supply={vdd}

.control
set num_threads=1
tran 10u 15m

* VF currents, averaged once each selection has settled
echo "measuring the VF current of each selection"
meas tran lowin avg i(vvf) from=3m to=5m
meas tran highin avg i(vvf) from=8m to=10m
meas tran belowin avg i(vvf) from=13m to=15m

* sink current of the 1-cell segment, range ratio
* The VF current 0.2 V below VDD and the diode current there, the sink current less that, are
* printed for the model. The sinks are saturated at both points.
let sink_pa = -1e12 * lowin
let high_pa = -1e12 * highin
let below_pa = -1e12 * belowin
let diode_pa = sink_pa - below_pa
let range_ratio = highin / lowin
echo "sink_pa = $&sink_pa"
echo "high_pa = $&high_pa"
echo "range_ratio = $&range_ratio"
echo "below_pa = $&below_pa"
echo "diode_pa = $&diode_pa"

* capacitance on VF near rest, on each range
* Charge is taken from the port sources, so the 10 fF floor of every node to ground is left out.
echo "measuring the capacitance on VF"
ac lin 1 1k 1k
let omega = 2 * pi * frequency
let vf_vss_low_ff = 1e15 * imag(i(vvss)) / omega
let vf_low_ff = 1e15 * imag(i(vvss) + i(vvdd) + i(venb) + i(vrange) + i(vrangeb)) / omega
echo "vf_low_ff = $&vf_low_ff"
echo "vf_vss_low_ff = $&vf_vss_low_ff"
alter vrange dc = $&supply
alter vrangeb dc = 0
ac lin 1 1k 1k
let omega = 2 * pi * frequency
let vf_vss_high_ff = 1e15 * imag(i(vvss)) / omega
let vf_high_ff = 1e15 * imag(i(vvss) + i(vvdd) + i(venb) + i(vrange) + i(vrangeb)) / omega
echo "vf_high_ff = $&vf_high_ff"
echo "vf_vss_high_ff = $&vf_vss_high_ff"
.endc
.end
