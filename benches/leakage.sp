* BOBRA leakage bench

* VF is the ground of this deck and VSS sits below it
* Each cmim unit has 55 mohm in series, so with VF at 3 V the rounding of one node voltage alone
* reads as about 8 fA in its branch. With VF at 0 V the currents onto VF resolve to attoamperes.
.param held={vdd-0.1} armed=1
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
xshift vdd vddl vss en range wake_hv en_hv enb_hv range_hv rangeb_hv wake bobra_level_shift
xreference vdd vss en_hv enb_hv ipa is bobra_reference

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

.control
set num_threads=1

* runs: armed at VDD - 0.1 V, at VDD - 0.3 V and at rest, then power-down with VF parked at VSS
* Rest is the voltage of a live segment node of the array in the first run, where one diode
* carries one sink. In power-down the detector's park switch is what holds VF, so the sum there is
* the current of the other blocks, which that switch holds.
let worst_pct = 0
let unit = 0
let rest = 0
let run = 0
while run lt 4
  let level = supply - 0.1
  let armedflag = 1
  if run eq 1
    let level = supply - 0.3
  end
  if run eq 2
    let level = rest
  end
  if run eq 3
    let level = 0
    let armedflag = 0
  end
  alterparam held = $&level
  alterparam armed = $&armedflag
  reset
  tran 1m 0.1

  * idle currents, averaged over the second half of the run
  meas tran detectorin avg i(vdetector) from=50m to=0.1
  meas tran thresholdin avg i(vthreshold) from=50m to=0.1
  meas tran arrayin avg i(varray) from=50m to=0.1
  meas tran unitin avg i(vunit) from=50m to=0.1
  meas tran segment avg v(xarray.seg1) from=50m to=0.1
  meas tran enable avg v(en_hv) from=50m to=0.1
  let enable = enable + level

  * state of the run
  * An armed run must have EN_HV at VDD and the sink current of the first run within 10 percent.
  if armedflag
    if enable lt 0.9 * supply
      echo "EN_HV at $&enable V in an armed run"
      quit 1
    end
    if run gt 0
      if abs(unitin - unit) gt 0.1 * unit
        echo "sink current $&unitin A against $&unit A in the first run"
        quit 1
      end
    end
  else
    if enable gt 0.1 * supply
      echo "EN_HV at $&enable V in power-down"
      quit 1
    end
  end
  let leakage = -(detectorin + thresholdin + arrayin)
  if run eq 3
    let leakage = -(thresholdin + arrayin)
  end
  if run eq 0
    let unit = unitin
    let rest = segment + level
    if unit lt 1e-12
      echo "sink current of $&unit A in the unit array, so the reference has not started"
      quit 1
    end
  end
  let percent = 100 * abs(leakage) / unit
  if percent gt worst_pct
    let worst_pct = percent
  end
  let detectorfa = -1e15 * detectorin
  let thresholdfa = -1e15 * thresholdin
  let arrayfa = -1e15 * arrayin
  let leakagefa = 1e15 * leakage
  echo "run $&run armed $&armedflag VF at $&level V: detector $&detectorfa fA, threshold $&thresholdfa fA, array $&arrayfa fA, sum $&leakagefa fA, $&percent percent of one sink"
  let run = run + 1
  destroy all
end

let unit_pa = 1e12 * unit
let rest_v = rest
echo "unit_pa = $&unit_pa"
echo "rest_v = $&rest_v"
echo "worst_pct = $&worst_pct"
.endc
.end
