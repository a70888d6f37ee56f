* BOBRA leakage bench

* VF is the ground of this deck and VSS sits below it
* Each cmim unit has 55 mohm in series, so with VF at 3 V the rounding of one node voltage alone
* reads as about 8 fA in its branch. With VF at 0 V the currents onto VF resolve to attoamperes.
.param held={vdd-0.1} armed=1 state=0
vss vss 0 {-held}
vdd vdd vss {vdd}
vddl vddl vss {vddl}

* each block on VF behind its own ammeter
* VR follows VF, so the trip pair of the threshold stage stays balanced and idle.
vdetector 0 vfdetector 0
vthreshold 0 vfthreshold 0
varray 0 vfarray 0
vvr vr 0 0

* piezo patch, still: 25.2 nF behind 100 ohm, 100 Gohm leakage, the kit's pad clamps
cpiezo vss lead 25.2n
rlead lead pie 100
rpiezo pie vss 100G
xesdhigh vdd pie vss diodevdd_2kv
xesdlow vdd pie vss diodevss_2kv

* EN from a kit inverter on VDDL, steady through each run, and the low range
* A run starts from the operating point of its state, so that slow nodes such as the stage's kick
* node do not still settle after an enable. Checks after each run catch an operating point that
* left the level shifter or the reference in the wrong state.
ven enb vss {vddl*(1-armed)}
vrange rangeb vss {vddl}
xinven en enb vddl vss sg13g2_inv_1
xinvrange range rangeb vddl vss sg13g2_inv_1

* level shifter and bias, as in the channel
xshift vdd vddl vss en range wake_hv en_hv enb_hv range_hv rangeb_hv wake absent bobra_level_shift
xreference vdd vss en_hv enb_hv ipa is absent bobra_reference

* blocks on VF
* Armed, the diode array has both select ports at VDD, so every pass switch is off and its VF
* current is the leakage of the switches. In power-down the ports sit at VSS, as the level shifter
* drives them there. Wire loads carry no current and are left out.
vselect select vss {vdd*armed}
xdetector pie vfdetector vss enb_hv bobra_detector
xthreshold vdd vss vfthreshold vr is en_hv enb_hv wake_hv bobra_threshold
xarray vdd vss vfarray ipa enb_hv select select bobra_diode_array

* unit sink current
* An array with only the 1-cell segment selected and its VF at VDD, where the cell's diode is off,
* takes the sink current of one cell through its ammeter. It stands in the replica array's place
* on IPA, so IPA splits between two arrays as in the channel.
vunit vdd vfunit 0
xunit vdd vss vfunit ipa enb_hv vss vdd bobra_diode_array

.csparam supply={vdd}
.csparam state={state}

.control
set num_threads=1

* states 0, 1 and 2: armed with VF at VDD - 0.1 V, VDD - 0.2 V and VDD - 0.3 V; state 3: power-down
* with VF parked at VSS
* The armed states span the rest voltage of VF, VDD - 0.14 V at the fast corner. In power-down the
* detector's park switch is what holds VF, so the sum there is the current of the other blocks,
* which that switch holds.
let level = supply - 0.1 - 0.1 * state
let armedflag = 1
let unit = 0

* unit sink current of power-down from a short armed run, since the reference is off then
if state eq 3
  alterparam held = $&level
  reset
  tran 1m 10m
  meas tran armedunit avg i(vunit) from=5m to=10m
  let unit = armedunit
  destroy all
  let level = 0
  let armedflag = 0
end
alterparam armed = $&armedflag
alterparam held = $&level
reset
tran 1m 0.1

* idle currents, averaged over the second half of the run
meas tran detectorin avg i(vdetector) from=50m to=0.1
meas tran thresholdin avg i(vthreshold) from=50m to=0.1
meas tran arrayin avg i(varray) from=50m to=0.1
meas tran unitin avg i(vunit) from=50m to=0.1
meas tran enable avg v(en_hv) from=50m to=0.1
let enable = enable + level

* state of the run
* An armed run must have EN_HV at VDD and a power-down run EN_HV at VSS, and each a unit sink
* current, or the reference has not started in the operating point.
if armedflag
  if enable lt 0.9 * supply
    echo "EN_HV at $&enable V in an armed run"
    quit 1
  end
else
  if enable gt 0.1 * supply
    echo "EN_HV at $&enable V in power-down"
    quit 1
  end
end
let leakage = -(detectorin + thresholdin + arrayin)
if state eq 3
  let leakage = -(thresholdin + arrayin)
else
  let unit = unitin
end
if unit lt 1e-12
  echo "sink current of $&unit A in the unit array, so the reference has not started"
  quit 1
end
let detectorfa = -1e15 * detectorin
let thresholdfa = -1e15 * thresholdin
let arrayfa = -1e15 * arrayin
let leakagefa = 1e15 * leakage
echo "state $&state armed $&armedflag VF at $&level V: detector $&detectorfa fA, threshold $&thresholdfa fA, array $&arrayfa fA, sum $&leakagefa fA"
let unit_pa = 1e12 * unit
let vf_pct = 100 * abs(leakage) / unit
echo "unit_pa = $&unit_pa"
echo "vf_v = $&level"
echo "vf_pct = $&vf_pct"
.endc
.end
