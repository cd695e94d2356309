wooshift VDDH start-up, VDDL absent or pd asserted, 1 pF load
.include ../cells/wooshift.spice

* START STATE
* The run starts at VDDH 0 V with oa and clamp_n at 0.3 V and clamp at 0 V, a kick
* toward oa high and the latch clear. Only the first ramp (1 us, VDDL absent) can
* start from it. The later ones start from what their time at VDDH 0 V leaves on the
* floating nodes, which is clamp a few hundred mV up and oa and clamp_n near 0 V.
.ic v(xdut.oa)=0.3 v(xdut.clamp_n)=0.3 v(xdut.clamp)=0

* SUPPLIES
* Ramps of 1 us and 50 us with VDDL absent, then the same with VDDL and pd at full level.
* vddh and vddhc are joined on the chip, so both follow one waveform.
vh vddh 0 pwl(0 0 100n 0 1100n {vddh} 3u {vddh} 4u 0
+ 10u 0 60u {vddh} 62u {vddh} 63u 0
+ 72u 0 73u {vddh} 75u {vddh} 76u 0
+ 82u 0 132u {vddh})
vhc vddhc 0 pwl(0 0 100n 0 1100n {vddh} 3u {vddh} 4u 0
+ 10u 0 60u {vddh} 62u {vddh} 63u 0
+ 72u 0 73u {vddh} 75u {vddh} 76u 0
+ 82u 0 132u {vddh})
vl vddl 0 pwl(0 0 66u 0 67u {vdd})

* INPUTS
* in and pd sit at VDDL, so both are low while VDDL is absent
bpd pd_src 0 v = v(vddl)
rpd pd_src pd 50
bin in_src 0 v = v(vddl)
rin in_src in 50
vrch rch_src 0 0
rrch rch_src rch 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 10n 134u
write startup.raw
.endc
.end
