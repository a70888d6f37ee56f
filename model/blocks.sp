* BOBRA model parameters from block runs

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* EN_HV and RANGE_HV as the level shifter gives them, low range
* The level shifter itself is left out, because at slow and 20 C ngspice stopped with timestep too
* small on ENB_HV at the trip.
ven en_hv 0 pwl(0 0 1m 0 1.01m {vdd})
venb enb_hv 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)
vrange range_hv 0 0
vrangeb rangeb_hv 0 {vdd}

* the channel's blocks but the detectors and the level shifter
* VR rests on its own array. VF follows VR by the offset below and is held at VDD at most.
xreference vdd 0 en_hv enb_hv ipa is absent bobra_reference
xarray vdd 0 vf ipa enb_hv range_hv rangeb_hv bobra_diode_array
xarrayreplica vdd 0 vr ipa enb_hv range_hv rangeb_hv bobra_diode_array
xthreshold vdd 0 vf vr is en_hv enb_hv wake_hv bobra_threshold

* WAKE_HV load, the input of the down-shifter
xwakep wakelowb wake_hv vddl vddl sg13_hv_pmos w=1u l=2u
xwaken wakelowb wake_hv 0 0 sg13_hv_nmos w=0.5u l=2u

* load of the reference's pull-up, the level shifter's VDDL-absent sense as VDDL holds it cleared
xabsentclear absent vddl 0 0 sg13_hv_nmos w=2u l=1u

* wire loads of the top cell's routes between the blocks
* Each is the net's capacitance in the flat extraction of bobra_channel less that in the drawn
* blocks' own extractions (signoff extract, 2026-12-23). With the former estimates of 10 to 40 fF the
* run at slow stopped with "Timestep too small" at the trip (Timestep too small at a trip, among
* the design failures).
xwireipa ipa 0 cparasitic c=64f
xwireis is 0 cparasitic c=25f
xwireen en_hv 0 cparasitic c=98f
xwireenb enb_hv 0 cparasitic c=157f
xwirewake wake_hv 0 cparasitic c=47f
xwirerange range_hv 0 cparasitic c=63f
xwirerangeb rangeb_hv 0 cparasitic c=90f
xwireabsent absent 0 cparasitic c=28f

* offset of VF over VR
* Rest, diode steps of 20 mV upward, a ramp of 0.2 V/s through the trip, VF at VDD for the sink
* current, then a ramp down through the release at 0.2 V/s and the stretch. Every step goes up,
* because a step down drives the kick node below VSS and its restore current then flows onto VF.
voffset offset 0 pwl(0 0 40m 0 40.1m 0.02 60m 0.02 60.1m 0.04 80m 0.04 80.1m 0.06 100m 0.06
+ 100.1m 0.08 120m 0.08 520m 0.16 521m 1 560m 1 561m 0.3 741m 0.12 1.241 0.02)
bdrive drive 0 v = min(v(vr) + v(offset), v(vdd))
vvf drive vf 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vf) v(vr) v(xthreshold.a) v(wake_hv) i(vvf) i(vdd)
echo "simulating the blocks for 1.24 s"
tran 10m 1.241
wrdata blocks.txt v(vf) v(vr) v(xthreshold.a) v(wake_hv) i(vvf) i(vdd)
echo "blocks done"
.endc
.end
