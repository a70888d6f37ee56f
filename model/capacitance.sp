* BOBRA model capacitance on VF and VR

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* detectors, arrays and stage, armed on the low range
* The biases come from bench sources, and VF and VR are held at the rest drop below VDD.
.param drop=0.29
vvdd vdd 0 {vdd}
vvss vss 0 0
vpie pie 0 0
ven en_hv 0 {vdd}
venb enb_hv 0 0
vrange range_hv 0 0
vrangeb rangeb_hv 0 {vdd}
iipa vdd ipa 1.64n
iis vdd is 0.73n
vvf vf 0 dc {vdd - drop} ac 0
vvr vr 0 dc {vdd - drop} ac 0
xdetector pie vf vss enb_hv bobra_detector
xarray vdd vss vf ipa enb_hv range_hv rangeb_hv bobra_diode_array
xdetectorreplica vss vr vss enb_hv bobra_detector
xarrayreplica vdd vss vr ipa enb_hv range_hv rangeb_hv bobra_diode_array
xthreshold vdd vss vf vr is en_hv enb_hv wake_hv bobra_threshold

.control
set num_threads=1

* charge into each source per volt on VF, then on VR
echo "measuring the capacitance on VF"
alter vvf acmag = 1
ac lin 1 1k 1k
let omega = 2 * pi * frequency
let filter_total = -imag(i(vvf)) / omega
let filter_coupling = imag(i(vpie)) / omega
let filter_supply = imag(i(vvdd)) / omega
print filter_total filter_coupling filter_supply
echo "measuring the capacitance on VR"
alter vvf acmag = 0
alter vvr acmag = 1
ac lin 1 1k 1k
let omega = 2 * pi * frequency
let replica_total = -imag(i(vvr)) / omega
let replica_coupling = imag(i(vvss)) / omega
let replica_supply = imag(i(vvdd)) / omega
print replica_total replica_coupling replica_supply
.endc
.end
