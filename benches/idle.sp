wooshift idle with its activity monitor, 1 pF load
.include ../cells/wooshift.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include monitor.inc

* PHASE WINDOWS
* Droop is read from 50 ns after the input edge that starts each phase (900 ns
* and 12200 ns). The currents are averaged from the end of the first idle pulse
* of each phase (2050 ns and 13350 ns). The low phase starts after the 12350 ns
* recharge pulse, which the monitor still sends for the high phase.
.param t_droop_settle=50n
.param t_high_start=1000n
.param t_high_stop=12100n
.param t_low_start=12500n
.param t_low_stop=23400n

* SUPPLIES
vh vddh 0 {vddh}
vhc vddhc 0 {vddh}
vl vddl 0 {vdd}

* MONITOR CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
cclk clk 0 50f
vrst rst_src 0 pwl(0 0 400n 0 400.5n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 50f

* STIMULUS
vin in_src 0 pwl(0 0 899.9n 0 900.1n {vdd} 12199.9n {vdd} 12200.1n 0)
rin in_src in 50
vpd pd_src 0 0
rpd pd_src pd 50

* MONITOR AND MACRO
xmonitor clk rst_n in pd rch vddl 0 wooshift_monitor_tb vlogic={vdd}
xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 0.5n 23.5u
write idle.raw
.endc
.end
