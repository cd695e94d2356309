wooshift energy of cells A and B at 25 MHz
.include ../cells/wooshift.spice

* four whole cycles, well after the first edges
.param t_energy_start=390n t_energy_stop=550n cycles=4

* SUPPLIES
* vddhc feeds cells A and B alone
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 {vdd}

* STIMULUS
vrch rch_src 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
rrch rch_src rch 50
vpd pd_src 0 0
rpd pd_src pd 50
vin in_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 19.8n 40n 10)
rin in_src in 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 0.1n 600n
write energy.raw
.endc
.end
