* BOBRA detector capacitance bench

* detector with each port on its own source
* VF sits near its rest, one diode drop below VDD, and the park switch is off.
xdut pie vf vss enb bobra_detector
vvf vf 0 dc {vdd - 0.6} ac 1
vpie pie 0 dc 0
vvss vss 0 dc 0
venb enb 0 dc 0

.control
set num_threads=1
ac lin 1 1k 1k

* charge into each port per volt on VF
let omega = 2 * pi * frequency
let cc = imag(i(vpie)) / omega
let cvss = imag(i(vvss)) / omega
let cenb = imag(i(venb)) / omega
let cc_pf = 1e12 * cc
let vf_vss_ff = 1e15 * cvss
let vf_enb_ff = 1e15 * cenb
echo "cc_pf = $&cc_pf"
echo "vf_vss_ff = $&vf_vss_ff"
echo "vf_enb_ff = $&vf_enb_ff"
.endc
.end
