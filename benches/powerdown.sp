wooshift power-down, wake and VDDL ramps, 1 pF load
.include ../cells/wooshift.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include monitor.inc

* MEASUREMENT
.param t_pd_settle=6n
.param t_wake_limit=500n

* Each ramp window runs from the point where VDDL leaves 0 V until the power-on reset
* is released. The first one runs on to the release of pd, since the measure leaves
* that whole pd interval to the ramp figure. Before each window, the measure judges out
* from the clamp's set after the loss of VDDL, and every release of pd with in low or
* high gets t_wake_limit to be followed.
.param ramp_start_1=200n ramp_stop_1=3560n
.param ramp_start_2=14600n ramp_stop_2=17100n
.param ramp_start_3=22100n ramp_stop_3=24600n
.param ramp_start_4=28100n ramp_stop_4=30600n
.param ramp_start_5=33600n ramp_stop_5=36100n

* SUPPLIES
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 pwl(0 0 200n 0 2200n {vdd}
+ 14000n {vdd} 14100n 0 14600n 0 16600n {vdd}
+ 18000n {vdd} 18100n 0 22100n 0 24100n {vdd}
+ 26000n {vdd} 26100n 0 28100n 0 30100n {vdd}
+ 31500n {vdd} 31600n 0 33600n 0 35600n {vdd})

* LOGIC LEVELS
* 0 or 1, scaled by VDDL below, so no input rises above its own supply
vpor por_logic 0 pwl(0 0 2700n 0 2700.5n 1
+ 14000n 1 14000.5n 0 17100n 0 17100.5n 1
+ 18000n 1 18000.5n 0 24600n 0 24600.5n 1
+ 26000n 1 26000.5n 0 30600n 0 30600.5n 1
+ 31500n 1 31500.5n 0 36100n 0 36100.5n 1)
* pd falls 10 ns after a clock edge, which gives close to the longest wake. From 36600 ns
* pd rises 0.5, 2 and 4 ns after a falling and after a rising edge of in, while the
* cells are still switching.
vpdlogic pd_logic 0 pwl(0 1 3560n 1 3560.2n 0
+ 4520n 0 4520.2n 1 7060n 1 7060.2n 0
+ 8020n 0 8020.2n 1 10520n 1 10520.2n 0
+ 12560n 0 12560.2n 1 12590n 1 12590.2n 0
+ 36600.5n 0 36600.7n 1 36660n 1 36660.2n 0 37200.5n 0 37200.7n 1 37260n 1 37260.2n 0
+ 37802n 0 37802.2n 1 37860n 1 37860.2n 0 38402n 0 38402.2n 1 38460n 1 38460.2n 0
+ 39004n 0 39004.2n 1 39060n 1 39060.2n 0 39604n 0 39604.2n 1 39660n 1 39660.2n 0)
vinlogic in_logic 0 pwl(0 0 500n 0 500.2n 1 1000n 1 1000.2n 0 1500n 0 1500.2n 1
+ 2000n 1 2000.2n 0 2500n 0 2500.2n 1
+ 5000n 1 5000.2n 0 5500n 0 5500.2n 1 6000n 1 6000.2n 0 6500n 0 6500.2n 1
+ 7800n 1 7800.2n 0 8500n 0 8500.2n 1 9000n 1 9000.2n 0 9500n 0 9500.2n 1
+ 10000n 1 10000.2n 0 10800n 0 10800.2n 1 11300n 1 11300.2n 0 11800n 0 11800.2n 1
+ 25500n 1 25500.2n 0 32500n 0 32500.2n 1
+ 36600n 1 36600.2n 0 37200n 0 37200.2n 1 37800n 1 37800.2n 0 38400n 0 38400.2n 1
+ 39000n 1 39000.2n 0 39600n 0 39600.2n 1)

* DRIVERS
bpor por_src 0 v = v(vddl) * v(por_logic)
rpor por_src rst_n 50
bpd pd_src 0 v = v(vddl) * v(pd_logic)
rpd pd_src pd 50
bin in_src 0 v = v(vddl) * v(in_logic)
rin in_src in 50

* MONITOR
vclklogic clk_logic 0 pulse(0 1 50n 0.5n 0.5n 49.5n 100n)
bclk clk_src 0 v = v(vddl) * v(clk_logic)
rclk clk_src clk 50
xmonitor clk rst_n in pd rch vddl 0 wooshift_monitor_tb vlogic={vdd}

xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 1n 40.3u
write powerdown.raw
.endc
.end
