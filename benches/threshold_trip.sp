* BOBRA threshold stage trip bench

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvss vss 0 0

* VR one diode drop below VDD
* A diode-connected 1/2 pMOS on 5 pA stands for the diode array at rest, so the replica carries
* about 144 diode currents as it does in the channel.
xdiode vr vr vdd vdd sg13_hv_pmos w=1u l=2u
idiode vr vss dc 5p

* VF from VR, then a 1 V/s ramp upward
* The buffer copies VR, so the ramp starts from rest whatever the corner's diode drop.
* The ramp starts after 0.2 s, because at ff the operating point converges only by ngspice's
* transient fallback since VR carries the replica kick capacitor, and leaves VR 0.2 V low. On 5 pA
* VR was still 7.5 mV short of rest after 20 ms.
.param start=0.2 stop=0.5
ecopy vrcopy 0 vr 0 1
vramp vf vrcopy pwl(0 0 {start} 0 {stop} {stop-start})

* armed stage with its bias from a bench current source
ven en 0 {vdd}
venb enb vss 0
iis vdd is dc 0.7n
xdut vdd vss vf vr is en enb wake bobra_threshold

* WAKE_HV load, the input of the down-shifter
xwakep wakelowb wake vddl vddl sg13_hv_pmos w=1u l=0.5u
xwaken wakelowb wake vss vss sg13_hv_nmos w=0.5u l=0.5u

.csparam half={vdd/2}
.csparam start={start}
.csparam stop={stop}

.control
set num_threads=1
tran 100u $&stop

* idle before the ramp
echo "checking that the stage is idle before the ramp"
meas tran early max v(wake) from=1m to=$&start
if early gt half
  echo "WAKE_HV high before the ramp"
  quit 1
end

* VF - VR where WAKE_HV rises through VDD/2
echo "measuring the trip offset"
meas tran trip when v(wake)=$&half rise=1
meas tran vftrip find v(vf) at=trip
meas tran vrtrip find v(vr) at=trip
meas tran vrrest find v(vr) at=$&start
let offset_mv = 1000 * (vftrip - vrtrip)
let drop_mv = 1000 * (v(vdd)[0] - vrrest)
echo "offset_mv = $&offset_mv"
echo "diode_drop_mv = $&drop_mv"
.endc
.end
