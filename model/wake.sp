* BOBRA model WAKE against slope

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one test ramp after enable, back in 10 ms
.param slope=1 start=0.4
vramp ramp 0 pwl(0 0 {start} 0 {start+1.5/slope} 1.5 {start+1.5/slope+10m} 0)
* piezo patch: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's pad clamps
cpiezo ramp lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL
.param rangeb={vddl}
ven enb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
vrange rangeb 0 {rangeb}
xinven en enb vddl 0 sg13g2_inv_1
xinvrange range rangeb vddl 0 sg13g2_inv_1

* model and the logic input that WAKE drives
nchan vdd vddl 0 pie en range wake bobra_model
MODEL_CARD
xload wakeb wake vddl 0 sg13g2_inv_1

.control
pre_osdi MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* one run of WAKE for each range and slope
* Each run ends 0.2 s after the ramp returns, well past the longest stretch.
RUNS
.endc

.end
