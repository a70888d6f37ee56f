* BOBRA VF against VR noise

* corner header and macro netlist
* corner.spice holds the kit's corner libraries, options, temperature and supplies of one corner,
* and sits in the folder that ngspice runs in. make noise writes it.
.include corner.spice
.include spice/bobra_level_shift.spice
.include spice/bobra_reference.spice
.include spice/bobra_detector.spice
.include spice/bobra_diode_array.spice
.include spice/bobra_threshold.spice
.include spice/bobra_channel.spice

* Sparse 1.3, because KLU breaks .noise in this ngspice
.option sparse

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* patch at rest, the input of the noise analysis
vramp ramp 0 dc 0 ac 1
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN high and RANGE low from kit inverters on VDDL
ven enb 0 dc 0
vrange rangeb 0 dc {vddl}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* macro and the logic input that WAKE drives
xchan vdd vddl 0 pie en range wake bobra_channel
xload wakeb wake vddl 0 sg13g2_inv_1

.csparam supply={vdd}
.csparam logic={vddl}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=ascii
option numdgt=10

* low range, then the high range
let rsel = 0
while rsel lt 2
  if rsel eq 0
    set rangename = low
    set output = noise_low.txt
    set totals = noise_low_totals.raw
    set spectrum = noise1
    set total = noise2
  else
    set rangename = high
    set output = noise_high.txt
    set totals = noise_high_totals.raw
    set spectrum = noise3
    set total = noise4
    alter vrange dc = 0
  end

  * armed operating point
  echo "operating point on the $rangename range"
  op
  let vf = v(xchan.vf)
  let vr = v(xchan.vr)
  let enhv = v(xchan.en_hv)
  let rangehv = v(xchan.range_hv)
  let rangebhv = v(xchan.rangeb_hv)
  let ipa = v(xchan.ipa)
  let stage = v(xchan.xthreshold.a)
  let wakeout = v(wake)
  let supply_na = -1e9 * i(vdd)
  let sink_pa = 1e12 * @n.xchan.xarray.xsink1a.nsg13_hv_nmos[ids]
  let diode_um2 = 1e12 * @n.xchan.xarray.xdiode1a.nsg13_hv_pmos[as]
  let sink_um2 = 1e12 * @n.xchan.xarray.xsink1a.nsg13_hv_nmos[ad]
  let dropf_mv = 1000 * (supply - vf)
  let dropr_mv = 1000 * (supply - vr)
  let offset_mv = 1000 * (vf - vr)
  echo "$rangename: VF = $&vf V, VR = $&vr V, VF - VR = $&offset_mv mV"
  echo "$rangename: VDD - VF = $&dropf_mv mV, VDD - VR = $&dropr_mv mV"
  echo "$rangename: EN_HV = $&enhv V, RANGE_HV = $&rangehv V, RANGEB_HV = $&rangebhv V"
  echo "$rangename: IPA = $&ipa V, stage output A = $&stage V, WAKE = $&wakeout V"
  echo "$rangename: supply current = $&supply_na nA, sink of one cell = $&sink_pa pA"
  echo "$rangename: junction areas, diode source $&diode_um2 um2, sink drain $&sink_um2 um2"

  * armed checks
  * A failed operating point can come back from a transient start-up, so each node that marks
  * the armed rest is checked before the noise run.
  let fault = 0
  if enhv lt 0.9 * supply
    echo "EN_HV is not high"
    let fault = 1
  end
  if rsel eq 0
    let rangeon = rangebhv
    let rangeoff = rangehv
  else
    let rangeon = rangehv
    let rangeoff = rangebhv
  end
  if rangeon lt 0.9 * supply
    echo "range select is not high"
    let fault = 1
  end
  if rangeoff gt 0.1 * supply
    echo "range select complement is not low"
    let fault = 1
  end
  if dropf_mv lt 100 or dropf_mv gt 600 or dropr_mv lt 100 or dropr_mv gt 600
    echo "VF or VR is not one diode drop below VDD"
    let fault = 1
  end
  if abs(offset_mv) gt 5
    echo "VF and VR are not together at rest"
    let fault = 1
  end
  if sink_pa lt 1 or sink_pa gt 20
    echo "sink current outside 1 to 20 pA"
    let fault = 1
  end
  if diode_um2 le 0 or sink_um2 le 0
    echo "junction areas are zero"
    let fault = 1
  end
  if stage lt 0.9 * supply or wakeout gt 0.5 * logic
    echo "threshold stage is not idle"
    let fault = 1
  end
  if fault
    echo "not the armed operating point on the $rangename range"
    quit 1
  end

  * VF - VR noise from the patch input
  * At tt the node corner lies near 3.6 Hz on the low range and near 36 Hz on the high range.
  * The band starts at 10 uHz, because below the corner the diodes' flicker noise keeps rising.
  echo "noise of VF - VR on the $rangename range"
  noise v(xchan.vf, xchan.vr) vramp dec 20 10u 1meg 1
  setplot $spectrum
  wrdata $output onoise_spectrum
  setplot $total
  write $totals all
  let total_uv = 1e6 * onoise_total
  echo "$rangename: ngspice onoise_total = $&total_uv uV rms"
  setplot const
  let rsel = rsel + 1
end
echo "wrote the spectra and totals of both ranges"
.endc

.end
