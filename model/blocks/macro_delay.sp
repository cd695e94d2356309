wooshift model comparison, delay of the whole macro into 1 pF
.include header.spice
.include cells.spice
.include wooshift.spice
.include point.spice

* SUPPLIES
vh vddh 0 {vh_run}
vhc vddhc 0 {vh_run}
vl vddl 0 {vl_run}

* STIMULUS
* wake pulse, one unmeasured edge pair, then the measured pair
vrch rch_src 0 pwl(0 0 20n 0 20.2n {vl_run} 120n {vl_run} 120.2n 0)
rrch rch_src rch 50
vpd pd_src 0 0
rpd pd_src pd 50
vin in_src 0 pwl(0 0 200n 0 200.2n {vl_run} 300n {vl_run} 300.2n 0 400n 0 400.2n {vl_run} 500n {vl_run} 500.2n 0)
rin in_src in 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 {cload}

.control
save in out
tran 0.1n 600n
meas tran tpd_rise trig v(in) val=$&vl_half td=390n rise=1 targ v(out) val=$&vh_half td=390n rise=1
meas tran tpd_fall trig v(in) val=$&vl_half td=490n fall=1 targ v(out) val=$&vh_half td=490n fall=1
.endc
.end
