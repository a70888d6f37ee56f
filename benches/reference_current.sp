* BOBRA current reference output bench

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvss vss 0 0

* enable from the supply at 0.1 ms, after a power-down that charges both start nodes
ven en 0 pwl(0 0 0.1m 0 0.101m {vdd})
venb enb 0 pwl(0 {vdd} 0.1m {vdd} 0.101m 0)

* reference on its own
xdut vdd vss en enb ipa is absent bobra_reference

* IPA load, the mirror inputs of both diode arrays, each five devices of two 10/5 um fingers
* Each load returns to VSS through its own 0 V source, which reads its current.
xipavf ipa ipa ipaload vss sg13_hv_nmos w=100u l=5u ng=10
xipavr ipa ipa ipaload vss sg13_hv_nmos w=100u l=5u ng=10
vipaload ipaload 0 0

* IS load, the stage's bias input of ten 1/10 um fingers
xisload is is isload vss sg13_hv_nmos w=10u l=10u ng=10
visload isload 0 0

* ABSENT load, the clearing device of the level shifter's VDDL-absent sense with VDDL up
* It holds ABSENT near VSS, so the 0.5/100 pull-up stays saturated as in the channel.
xabsentload absent vddl absentload vss sg13_hv_nmos w=2u l=1u
vabsentload absentload 0 0

.control
set num_threads=1
echo "running 3 ms from power-down, enable at 0.1 ms"
tran 2u 3m

* output currents, averaged over the last 0.5 ms
echo "measuring the output currents"
meas tran ipaend avg i(vipaload) from=2.5m to=3m
meas tran ipabefore avg i(vipaload) from=2m to=2.5m
meas tran isend avg i(visload) from=2.5m to=3m
meas tran absentend avg i(vabsentload) from=2.5m to=3m
let ipa_na = 1e9 * ipaend
let is_na = 1e9 * isend
let absent_pa = 1e12 * absentend

* settling, IPA within 0.5 percent of its value 0.5 ms earlier
let settle_pct = 100 * (ipaend - ipabefore) / ipaend
echo "settle_pct = $&settle_pct"
if abs(settle_pct) gt 0.5
  echo "IPA has not settled by 3 ms"
  quit 1
end
echo "ipa_na = $&ipa_na"
echo "is_na = $&is_na"
echo "absent_pa = $&absent_pa"
.endc
.end
