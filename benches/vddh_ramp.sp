wooshift VDDH start-up with VDDL present and the monitor running, 1 pF load
.include ../cells/wooshift.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include monitor.inc

* WINDOWS
* Each window opens at the start of a ramp and closes before VDDH drops. in is low
* through the low windows, where out must stay low. In the high windows in is high,
* and out must follow it once VDDH has reached 4.5 V (or its full level, if lower).
* Both low ramps come first, because a load left at 0.5 V by a VDDH drop with out
* high has no path to discharge until VDDH returns.
.param low_start_1=500n low_stop_1=3000n
.param low_start_2=3300n low_stop_2=54500n
.param high_start_1=54800n high_stop_1=57500n
.param high_start_2=57800n high_stop_2=109000n
.param t_follow_limit=500n

* SUPPLIES
* VDDL and the power-on reset come first. VDDH then ramps in 1 us and in 50 us with in
* low, then in 1 us and in 50 us with in high, and drops back in 100 ns between.
* vddh and vddhc are joined on the chip, so both follow one waveform.
vl vddl 0 {vdd}
vh vddh 0 pwl(0 0 500n 0 1500n {vddh} 3000n {vddh} 3100n 0
+ 3300n 0 53300n {vddh} 54500n {vddh} 54600n 0
+ 54800n 0 55800n {vddh} 57500n {vddh} 57600n 0
+ 57800n 0 107800n {vddh})
vhc vddhc 0 pwl(0 0 500n 0 1500n {vddh} 3000n {vddh} 3100n 0
+ 3300n 0 53300n {vddh} 54500n {vddh} 54600n 0
+ 54800n 0 55800n {vddh} 57500n {vddh} 57600n 0
+ 57800n 0 107800n {vddh})

* MONITOR CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
cclk clk 0 50f
vrst rst_src 0 pwl(0 0 300n 0 300.5n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 50f

* STIMULUS
* in changes only while VDDH is at 0 V
vin in_src 0 pwl(0 0 54700n 0 54700.2n {vdd})
rin in_src in 50
vpd pd_src 0 0
rpd pd_src pd 50

* MONITOR AND MACRO
xmonitor clk rst_n in pd rch vddl 0 wooshift_monitor_tb vlogic={vdd}
xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 2n 109u
write vddh_ramp.raw
.endc
.end
