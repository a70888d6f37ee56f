* BOBRA model at rest under supply steps

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supplies, VDD stepping every minute
vdd vdd 0 pwl(VDD_STEPS)
vddl vddl 0 {vddl}

* piezo patch at rest: 25.2 nF behind 100 ohm of electrodes and leads, 100 Gohm leakage, the kit's
* pad clamps
cpiezo 0 lead 25.2n
rlead lead pie 100
rpiezo pie 0 100G
xesdhigh vdd pie 0 diodevdd_2kv
xesdlow vdd pie 0 diodevss_2kv

* EN and RANGE from kit inverters on VDDL, low range
ven enb 0 pwl(0 {vddl} 1m {vddl} 1.001m 0)
vrange rangeb 0 {vddl}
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
echo "simulating an hour at rest"
tran 1 3600
wrdata rest.txt v(vdd) v(wake) v(nchan#vf) v(nchan#vr)
echo "rest done"
.endc

.end
