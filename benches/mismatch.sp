wooshift delay and function under mismatch, 1 pF load
.include ../cells/wooshift.spice

* the first edge pair only sets the cells' state
.param t_measure=170n edges=4 window=40n

* SUPPLIES
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 {vdd}

* STIMULUS
* The wake pulse clears the clamp within 30 ns at ss -40 C. Half periods of 50 ns
* leave room for the 40 ns window after every edge.
vrch rch_src 0 pwl(0 0 5n 0 5.2n {vdd} 55n {vdd} 55.2n 0)
rrch rch_src rch 50
vpd pd_src 0 0
rpd pd_src pd 50
vin in_src 0 pulse(0 {vdd} 80n 0.2n 0.2n 49.8n 100n 3)
rin in_src in 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
save in out
tran 0.1n 380n
write mismatch.raw
.endc
.end
