* BOBRA threshold stage

.subckt bobra_threshold VDD VSS VF VR IS EN_HV ENB_HV WAKE_HV

* trip pair, 144 diode units each
* A rest current of 144 x Iu, about 0.6 nA, gives a load near 60 pA, so a 1000 V/s impact trips
* the stage through the load. Faster impacts trip it through the kick below. 144/2 adds 0.5 pF to
* VF, inside the 1 pF budget.
xtrip DTRIP VF VDD VDD sg13_hv_pmos w=144u l=2u ng=12
xreplica DREPLICA VR VDD VDD sg13_hv_pmos w=144u l=2u ng=12

* drain cut for the trip pair
* With VR parked at VSS the replica device would carry microamperes, so both drains are cut in
* power-down. Cutting the drains rather than the sources leaves no node floating. The 4/1 trip cut
* passes A, near VDD, and drops microvolts. The replica cut passes RMIRROR, 0.25 to 0.46 V, with its
* gate at VSS, so it drops 0.75 to 0.90 V at 0.6 nA over the corners and DREPLICA sits near 1.2 V,
* where the replica device is still saturated (schematic, trip offset bench with current probes).
xcuttrip A ENB_HV DTRIP VDD sg13_hv_pmos w=4u l=1u
xcutreplica RMIRROR ENB_HV DREPLICA VDD sg13_hv_pmos w=4u l=1u

* replica mirror, ratio K = 10
* Ten 1/10 fingers in the input against one in the load set K. L of 10 um keeps the ratio
* insensitive to edge effects.
* The load follows the replica, so a move of VDD common to VF and VR never trips the stage.
* The load sits at VDS near VDD and the input at 0.25 to 0.46 V, but at L of 10 um drain-induced
* barrier lowering moves the ratio little. At the trip the input carries 9.8 times the load's
* current at tt, slow and fast (schematic, trip offset bench with current probes). The K of 8.3,
* 9.8 and 11.2 fitted for the model at slow, tt and fast (BOBRA channel model, Parameters) is the
* ratio of the pair's currents at the trip, which also holds the floor's pull-up on A.
xmirrorin RMIRROR RMIRROR VSS VSS sg13_hv_nmos w=10u l=10u ng=10
xload A RMIRROR VSS VSS sg13_hv_nmos w=1u l=10u

* impact kick
* The load pulls A down at about 70 pA, but A carries the trip device's drain and Miller
* capacitance, near 0.5 pF, so an impact that holds VF above the trip level for only 15 us cannot
* trip the stage through the load. 0.2 pF from VF drives 0.2 pF x dVF/dt into the diode on KICK,
* and the 5:1 mirror pulls A down with five times that, about 90 nA at 1e5 V/s.
* The kick follows the slew of VF, which the diodes set while VF climbs after enable or after a dip,
* and then the trip device carries 144 diode currents against at most 2.5 percent of that from the
* kick, so it holds A high. A slow ramp near the threshold adds femtoamperes to the load.
* L of 4 um keeps the pull-down's leakage onto A near 4 pA at ff and 70 C, against the 70 pA load.
xkickcap VF KICK cap_cmim w=11.5u l=11.5u
xkickdiode KICK KICK VSS VSS sg13_hv_nmos w=1u l=4u
xkickpull A KICK VSS VSS sg13_hv_nmos w=5u l=4u

* kick restore
* Every fall of VF drives KICK below VSS, where the diode is off, and KICK stayed near -0.25 V for
* seconds at the slow corner, so a later impact got less kick. This nMOS, gate and drain on VSS,
* conducts only while KICK is below VSS, and so pulls it back up.
xkickrestore VSS VSS KICK VSS sg13_hv_nmos w=1u l=4u

* replica kick on VR
* The supply-fall immunity rests on VF matching VR, so VR gets the same 0.2 pF into a node loaded
* as KICK is: a replica of the diode and the restore device, and the gate of a dummy pull device
* with drain and source on VSS. Nothing here acts on A or on another node of the stage.
xkickcapreplica VR KICKREPLICA cap_cmim w=11.5u l=11.5u
xkickdiodereplica KICKREPLICA KICKREPLICA VSS VSS sg13_hv_nmos w=1u l=4u
xkickrestorereplica VSS VSS KICKREPLICA VSS sg13_hv_nmos w=1u l=4u
xkickpullreplica VSS KICKREPLICA VSS VSS sg13_hv_nmos w=5u l=4u

* replica floor, about 12 pA from PBIAS
* When VDD falls faster than the sinks can follow, both VF and VR currents collapse and the load
* mirror lags behind the replica. This small pull-up then holds A high, so only a live replica trips.
xfloor A PBIAS VDD VDD sg13_hv_pmos w=1u l=100u

* hysteresis leg, one more unit while tripped
* One unit of the mirror, its gate on RMIRROR, halves K while tripped, n UT ln 2 of hysteresis on
* VF - VR. Its source LEG goes to VSS through a switch driven by B, so the leg is on only while B is
* high, from the trip until VF has fallen back by the hysteresis, and not through the stretch. No
* gate is switched, so RMIRROR is never shorted and no gate floats. While B is low, LEG rises until
* the leg carries only the switch's leakage. In power-down both devices are off and LEG rests where
* their leakages meet. The 1/10 switch is a finger of the mirror row.
xhysteresis A RMIRROR LEG VSS sg13_hv_nmos w=1u l=10u
xhysteresisswitch LEG B VSS VSS sg13_hv_nmos w=1u l=10u

* idle clamps for power-down
* 0.5/1 switches clear these nodes in microseconds, and carry nothing while armed.
xclampmirror RMIRROR ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xclampa A EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* A held to VDD
* When VDD comes back from a dip, VF is still near the low supply and the trip device is weak, so A
* lagged VDD by 0.4 V through the trip device's gate capacitance and the first inverter woke the
* host. The 4/4 pMOS gate, about 80 fF, makes A follow VDD. The kick and the load still move it.
xacap VDD A VDD VDD sg13_hv_pmos w=4u l=4u

* bias from IS, about 0.7 nA into a 10-unit input
* 1/10 units give the starved currents near 70 pA. The pMOS diode gives PBIAS for the sources.
xbiasin IS IS VSS VSS sg13_hv_nmos w=10u l=10u ng=10
xbiasclamp IS ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xbiasp PBIAS IS VSS VSS sg13_hv_nmos w=1u l=10u
xbiaspdiode PBIAS PBIAS VDD VDD sg13_hv_pmos w=1u l=10u
xbiaspclamp PBIAS EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* first inverter, starved sink of about 90 pA
* 4/1 turns on about 0.3 V below VDD and leaks near 4 pA at 70 C, far below the sink.
xinv1p B A VDD VDD sg13_hv_pmos w=4u l=1u
xinv1n B IS VSS VSS sg13_hv_nmos w=1u l=10u
xinv1clamp B ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u

* wake stretcher
* X falls at once on a trip and climbs back on about 40 pA from the 1/20 source into the gate of
* the 6/6 pMOS, so WAKE stays high for about 10 ms after VF has fallen. The 1/1 pull-down empties X
* within microseconds.
* The capacitor is a pMOS gate to VDD, so X follows VDD when the supply comes up or returns from a
* dip, and the stage stays idle. A capacitor to VSS started X low and woke the host at power-on.
* It is a gate, not a cap_cmim, because the cmim model's 55 mohm series resistor at a node resting
* at VDD stalled ngspice in power-down at the slow corner.
xstretchpull X B VSS VSS sg13_hv_nmos w=1u l=1u
xstretchsource X PBIAS VDD VDD sg13_hv_pmos w=1u l=20u
xstretchcap VDD X VDD VDD sg13_hv_pmos w=6u l=6u
xstretchclamp X EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* second inverter, starved sink of about 90 pA
* 2/1 switches Y as X climbs past about 0.3 V below VDD.
xinv2p Y X VDD VDD sg13_hv_pmos w=2u l=1u
xinv2n Y IS VSS VSS sg13_hv_nmos w=1u l=10u
xinv2clamp Y ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u

* third inverter, starved source of about 90 pA
* The 1/1 nMOS takes Z low at once, and the starved source lets a slow Y draw no crowbar current.
xinv3n Z Y VSS VSS sg13_hv_nmos w=1u l=1u
xinv3p Z PBIAS VDD VDD sg13_hv_pmos w=1u l=10u
xinv3clamp Z EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* bias hold
* A supply that comes up with EN already high, or comes back from a dip, finds the starved
* inverters without bias, so B and Y float up while X and Z lag VDD, and the host would wake. HOLD
* sits on a 4/4 pMOS gate to VDD, so it follows the supply up. While it is high it clamps B and Y
* low, and through HOLDB it pulls X and Z to VDD, so no device fights another. One bias unit, about
* 75 pA, empties it within a few milliseconds once the bias runs. A dip drives it below VSS, where
* the sink's drain junction stops it, and the supply's return lifts it by most of the step. It is
* held at VSS in power-down, so it plays no part in an enable.
xholdcap VDD HOLD VDD VDD sg13_hv_pmos w=4u l=4u
xholdsink HOLD IS VSS VSS sg13_hv_nmos w=1u l=10u
xholdclamp HOLD ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xholdb B HOLD VSS VSS sg13_hv_nmos w=0.5u l=1u
xholdy Y HOLD VSS VSS sg13_hv_nmos w=0.5u l=1u

* HOLDB, HOLD inverted
* The 0.5/20 pull-up sets the switching level near 0.8 V, so HOLDB follows the lift after a dip,
* and it limits the crowbar current while HOLD passes that level to about a microampere.
xholdinvp HOLDB HOLD VDD VDD sg13_hv_pmos w=0.5u l=20u
xholdinvn HOLDB HOLD VSS VSS sg13_hv_nmos w=1u l=1u
xholdx X HOLDB VDD VDD sg13_hv_pmos w=0.5u l=1u
xholdz Z HOLDB VDD VDD sg13_hv_pmos w=0.5u l=1u

* output inverter
* Minimum-size thick-oxide inverter, loaded only by the down-shifter.
* The 4/4 pMOS gate ties Z to VDD while the supply rises, so WAKE_HV starts low.
xoutp WAKE_HV Z VDD VDD sg13_hv_pmos w=1u l=0.5u
xoutn WAKE_HV Z VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xoutcap VDD Z VDD VDD sg13_hv_pmos w=4u l=4u

.ends bobra_threshold
