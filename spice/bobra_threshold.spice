* BOBRA threshold stage

.subckt bobra_threshold VDD VSS VF VR IS EN_HV ENB_HV WAKE_HV

* trip pair, 144 diode units each
* A rest current of 144 x Iu, about 0.6 nA, gives a load near 60 pA, so a 1000 V/s impact still
* trips the stage at the slow corner, with little margin. 144/2 adds 0.5 pF to VF, inside the
* 1 pF budget.
xtrip DTRIP VF VDD VDD sg13_hv_pmos w=144u l=2u ng=12
xreplica DREPLICA VR VDD VDD sg13_hv_pmos w=144u l=2u ng=12

* drain cut for the trip pair
* With VR parked at VSS the replica device would carry microamperes, so both drains are cut in
* power-down. Cutting the drains rather than the sources leaves no node floating. 4/1 drops
* microvolts at 0.6 nA.
xcuttrip A ENB_HV DTRIP VDD sg13_hv_pmos w=4u l=1u
xcutreplica RMIRROR ENB_HV DREPLICA VDD sg13_hv_pmos w=4u l=1u

* replica mirror, ratio K = 10
* Ten 1/10 fingers in the input against one in the load set K. L of 10 um keeps the ratio
* insensitive to edge effects.
* The load follows the replica, so a move of VDD common to VF and VR never trips the stage.
* The load sits at VDS near VDD and the input at 0.3 V, so drain-induced barrier lowering makes the
* working ratio smaller, about 6 at ff, 3.6 V, 70 C.
xmirrorin RMIRROR RMIRROR VSS VSS sg13_hv_nmos w=10u l=10u ng=10
xload A RMIRROR VSS VSS sg13_hv_nmos w=1u l=10u

* replica floor, about 9 pA from PBIAS
* When VDD falls faster than the sinks can follow, both VF and VR currents collapse and the load
* mirror lags behind the replica. This small pull-up then holds A high, so only a live replica trips.
xfloor A PBIAS VDD VDD sg13_hv_pmos w=1u l=100u

* hysteresis leg, one more unit while tripped
* One unit of the mirror halves K while tripped, n UT ln 2 of hysteresis on VF - VR. The 0.5/1
* switches only pass a gate voltage.
* Its gate is switched between RMIRROR and VSS, so no node sits between two devices that are off.
* X, low through the stretch, releases the gate clamp, so the leg stays on until X recovers.
xhysteresis A HGATE VSS VSS sg13_hv_nmos w=1u l=10u
xhysteresispass HGATE B RMIRROR VSS sg13_hv_nmos w=0.5u l=1u
xhysteresisoff HGATE X VSS VSS sg13_hv_nmos w=0.5u l=1u

* idle clamps for power-down
* 0.5/1 switches clear these nodes in microseconds, and carry nothing while armed.
xclampmirror RMIRROR ENB_HV VSS VSS sg13_hv_nmos w=0.5u l=1u
xclampa A EN_HV VDD VDD sg13_hv_pmos w=0.5u l=1u

* bias from IS, 0.9 nA into a 10-unit input
* 1/10 units give the starved currents near 90 pA. The pMOS diode gives PBIAS for the sources.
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
* the 6/6 nMOS, so WAKE stays high for about 10 ms after VF has fallen. A 1000 V/s impact holds VF
* above the trip level for only 2 ms. The 1/1 pull-down empties X within microseconds.
* The capacitor is a gate, not a cap_cmim. The cmim model's 55 mohm series resistor at a node
* resting at VDD stalled ngspice in power-down at the slow corner.
xstretchpull X B VSS VSS sg13_hv_nmos w=1u l=1u
xstretchsource X PBIAS VDD VDD sg13_hv_pmos w=1u l=20u
xstretchcap VSS X VSS VSS sg13_hv_nmos w=6u l=6u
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

* output inverter
* Minimum-size thick-oxide inverter, loaded only by the down-shifter.
xoutp WAKE_HV Z VDD VDD sg13_hv_pmos w=1u l=0.5u
xoutn WAKE_HV Z VSS VSS sg13_hv_nmos w=0.5u l=0.5u

.ends bobra_threshold
