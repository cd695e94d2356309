wooshift toggle at 25 MHz, 1 pF load
.include ../cells/wooshift.spice

.param t_start=240n half_periods=20
* cell A's high node is read this long after every input edge left alone for as long
.param t_step_read=100n

* SUPPLIES
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 {vdd}

* 25 MHZ BURST
* twelve periods from 200 ns, of which the first is not counted
vburst in_burst 0 pulse(0 {vdd} 200n 0.2n 0.2n 19.8n 40n 12)

* RECHARGE AND WAKE EVENTS
* after the burst: an input edge after a recharge pulse with in high and with in low,
* then PD asserted with out high and a wake pulse
vlevel in_src in_burst pwl(0 0 800n 0 800.2n {vdd} 1300n {vdd} 1300.2n 0 1800n 0 1800.2n {vdd} 2500n {vdd} 2500.2n 0)
rin in_src in 50
vrch rch_src 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0
+ 1000n 0 1000.2n {vdd} 1100n {vdd} 1100.2n 0
+ 1500n 0 1500.2n {vdd} 1600n {vdd} 1600.2n 0
+ 2200n 0 2200.2n {vdd} 2300n {vdd} 2300.2n 0)
rrch rch_src rch 50
vpd pd_src 0 pwl(0 0 2000n 0 2000.2n {vdd} 2100n {vdd} 2100.2n 0)
rpd pd_src pd 50

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 0.1n 2700n
write toggle.raw
.endc
.end
