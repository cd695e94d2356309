Activity monitor check in d_cosim at 10 MHz

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/monitor.inc

.param vlogic=1.8
.param edge=0.5n
.param source=50

* SUPPLIES
vvddl vddl 0 {vlogic}
vvss vss 0 0

* STIMULUS
vclk clk_s 0 pulse(0 {vlogic} 50n {edge} {edge} {50n-edge} 100n)
vrst rst_s 0 pwl(0 0 400n 0 {400n+edge} {vlogic})
vin in_s 0 pulse(0 {vlogic} 3000n {edge} {edge} {500n-edge} 1000n 8)
vpd pd_s 0 pwl(0 0 12600n 0 {12600n+edge} {vlogic} 12630n {vlogic} {12630n+edge} 0
+ 14020n 0 {14020n+edge} {vlogic} 15030n {vlogic} {15030n+edge} 0)

* SOURCE IMPEDANCE AND PIN LOAD
rclk clk_s clk {source}
rrst rst_s rst_n {source}
rin in_s in {source}
rpd pd_s pd {source}
cclk clk 0 50f
crst rst_n 0 50f
cin in 0 50f
cpd pd 0 50f
crch rch 0 20f

xmonitor clk rst_n in pd rch vddl vss wooshift_monitor_tb vlogic={vlogic}

.control
set num_threads=1
tran 0.1n 16.6u 0 1n
wrdata monitor_check.txt v(rch) v(pd) v(in) v(rst_n)
.endc

.end
