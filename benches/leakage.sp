* BOBRA leakage bench

* VF is the ground of this deck and VSS sits below it
* Each cmim unit has 55 mohm in series, so with VF at 3 V the rounding of one node voltage alone
* reads as about 8 fA in its branch. With VF at 0 V the currents onto VF resolve to attoamperes.
* The kit's cap_cmim model is that resistor and a plain capacitor, with no dielectric leakage, so
* the four Cc units of the detector and the stage's kick capacitor add no leakage of their own. At
* DC the detector's share is its park switch alone.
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
* Checks after each run catch an operating point that left the level shifter or the reference in
* the wrong state.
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

* start point
* Each run starts from the DC operating point of its state, with no enable edge. ngspice's direct
* Newton iteration does not converge on this circuit, and with the default 100 iterations a step
* its gmin stepping failed in several armed states, by rounding rather than at one node. ngspice
* then fell back to its transient operating point, which ramps the supplies within 10 us. That left
* the stage tripped and its kick node 0.33 V above VSS, and 0.1 s later the stage still drove 3.4 fA
* onto VF, where its share at DC is zero. With 2000 iterations a step, gmin stepping converged in
* every state. The settling check below stops a run whose currents still move.
.option itl1=2000

.csparam supply={vdd}
.csparam state={state}

.control
set num_threads=1

* states
* 0 to 3: armed with VF at VDD - 0.03, 0.1, 0.2 and 0.3 V; 4: power-down with VF parked at VSS
* At the fast corner VF rests at VDD - 0.14 V and the stage trips near VDD - 0.03 V, so the armed
* states span both. In power-down the detector's park switch is what holds VF, so the sum there is
* the current of the other blocks, which that switch holds.
* The power-down state first runs armed, with VF at VDD - 0.1 V, for the unit sink current, since
* the reference is off in power-down.
compose drops values 0.03 0.1 0.2 0.3 0.1
let passes = 1
if state eq 4
  let passes = 2
end
let pass = 0
let unit = 0
let level = 0
let armedflag = 1
let detectorin = 0
let thresholdin = 0
let arrayin = 0
let enable = 0

* settling check
* Every run starts from its DC operating point, so its currents should not move. Each ammeter's
* mean over the first half of the run must match its mean over the second half within 0.01
* percent of the unit sink current, a hundredth of the limit, or the deck quits with an error.
let tolerance = 1e-4
while pass lt passes
  let armedflag = 1
  let level = supply - drops[state]
  if pass eq 1
    let armedflag = 0
    let level = 0
  end
  alterparam armed = $&armedflag
  alterparam held = $&level
  reset
  echo "state $&state: operating point and 10 ms run, armed $&armedflag, VF at $&level V above VSS"
  tran 1m 10m

  * idle currents, averaged over the run
  meas tran detectorin avg i(vdetector) from=0 to=10m
  meas tran thresholdin avg i(vthreshold) from=0 to=10m
  meas tran arrayin avg i(varray) from=0 to=10m
  meas tran unitin avg i(vunit) from=0 to=10m
  meas tran enable avg v(en_hv) from=0 to=10m
  let enable = enable + level

  * state of the run
  * An armed run must have EN_HV at VDD and a unit sink current, and a power-down run EN_HV at VSS,
  * or the operating point left the level shifter or the reference in the wrong state.
  if armedflag
    if enable lt 0.9 * supply
      echo "EN_HV at $&enable V in an armed run"
      quit 1
    end
    let unit = unitin
  else
    if enable gt 0.1 * supply
      echo "EN_HV at $&enable V in power-down"
      quit 1
    end
  end
  if unit lt 1e-12
    echo "sink current of $&unit A in the unit array, so the reference has not started"
    quit 1
  end

  * settled currents
  * In power-down the unit array draws microamperes through its select switch into its clamped
  * segment, a current that no figure uses, so only the armed runs check its ammeter.
  set ammeters = ( vdetector vthreshold varray )
  if armedflag
    set ammeters = ( vdetector vthreshold varray vunit )
  end
  foreach ammeter $ammeters
    meas tran early avg i($ammeter) from=0 to=5m
    meas tran late avg i($ammeter) from=5m to=10m
    let change = abs(late - early) / unit
    if change gt tolerance
      let change_pct = 100 * change
      echo "current of $ammeter moved by $&change_pct percent of the unit between the halves of the run"
      quit 1
    end
  end
  echo "state $&state: every ammeter settled within 0.01 percent of the unit"
  let pass = pass + 1
end

* leakage onto VF
let leakage = -(detectorin + thresholdin + arrayin)
if state eq 4
  let leakage = -(thresholdin + arrayin)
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
