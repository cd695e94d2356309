wooshift delay, 1 pF load
.include ../cells/wooshift.spice

.param t_measure=390n

* SUPPLIES
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 {vdd}

* STIMULUS
* wake pulse, one unmeasured edge pair, then the measured pair
vrch rch_src 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
rrch rch_src rch 50
vpd pd_src 0 0
rpd pd_src pd 50
vin in_src 0 pwl(0 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0)
rin in_src in 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 0.1n 600n
write delay.raw
.endc
.end
