wooshift macro with its activity monitor, 1 pF load
.include ../cells/wooshift.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include monitor.inc

.param t_start=800n
.param t_delay_limit=6n
.param t_wake_limit=500n
* datasheet minimum pulse width; shorter pulses are stretched and checked only for their final state
.param t_min_pulse=5n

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

* INPUT LEVELS
* The first pulse checks the wake after reset. The edges at 3700 ns and 6400 ns
* fall in the middle of idle recharge pulses, which start on the 3650 ns and
* 6350 ns clock edges.
vlevel in_level 0 pwl(0 0 899.9n 0 900.1n {vdd} 999.9n {vdd} 1000.1n 0
+ 3699.9n 0 3700.1n {vdd} 6399.9n {vdd} 6400.1n 0
+ 9519.9n 0 9520.1n {vdd} 9919.9n {vdd} 9920.1n 0 10119.9n 0 10120.1n {vdd}
+ 13599.9n {vdd} 13600.1n 0)

* BURSTS AT 10, 25 AND 60 MHZ
vburst10 in_b10 in_level pulse(0 {vdd} 6820n 0.2n 0.2n 49.8n 100n 10)
vburst25 in_b25 in_b10 pulse(0 {vdd} 7920n 0.2n 0.2n 19.8n 40n 20)
vburst60 in_b60 in_b25 pulse(0 {vdd} 8920n 0.2n 0.2n 8.1333n 16.6667n 30)

* SHORT PULSE SWEEP
* Widths of 0.2 to 12 ns at 50 %, low pulses on a high input and then high
* pulses on a low input. The start times sit 20 ns off the monitor clock
* edges, so the monitor never samples a pulse and keeps its idle timing.
vsweep in_src in_b60 pwl(0 0
+ 11919.9n 0 11920.1n {-vdd} 11920.3n 0
+ 12069.9n 0 12070.1n {-vdd} 12070.4n {-vdd} 12070.6n 0
+ 12219.9n 0 12220.1n {-vdd} 12220.9n {-vdd} 12221.1n 0
+ 12369.9n 0 12370.1n {-vdd} 12371.9n {-vdd} 12372.1n 0
+ 12519.9n 0 12520.1n {-vdd} 12522.9n {-vdd} 12523.1n 0
+ 12669.9n 0 12670.1n {-vdd} 12673.9n {-vdd} 12674.1n 0
+ 12819.9n 0 12820.1n {-vdd} 12824.9n {-vdd} 12825.1n 0
+ 12969.9n 0 12970.1n {-vdd} 12975.9n {-vdd} 12976.1n 0
+ 13119.9n 0 13120.1n {-vdd} 13127.9n {-vdd} 13128.1n 0
+ 13269.9n 0 13270.1n {-vdd} 13279.9n {-vdd} 13280.1n 0
+ 13419.9n 0 13420.1n {-vdd} 13431.9n {-vdd} 13432.1n 0
+ 13719.9n 0 13720.1n {vdd} 13720.3n 0
+ 13869.9n 0 13870.1n {vdd} 13870.4n {vdd} 13870.6n 0
+ 14019.9n 0 14020.1n {vdd} 14020.9n {vdd} 14021.1n 0
+ 14169.9n 0 14170.1n {vdd} 14171.9n {vdd} 14172.1n 0
+ 14319.9n 0 14320.1n {vdd} 14322.9n {vdd} 14323.1n 0
+ 14469.9n 0 14470.1n {vdd} 14473.9n {vdd} 14474.1n 0
+ 14619.9n 0 14620.1n {vdd} 14624.9n {vdd} 14625.1n 0
+ 14769.9n 0 14770.1n {vdd} 14775.9n {vdd} 14776.1n 0
+ 14919.9n 0 14920.1n {vdd} 14927.9n {vdd} 14928.1n 0
+ 15069.9n 0 15070.1n {vdd} 15079.9n {vdd} 15080.1n 0
+ 15219.9n 0 15220.1n {vdd} 15231.9n {vdd} 15232.1n 0)
rin in_src in 50

* POWER-DOWN
* in toggles while pd is high, and the idle recharge pulse at 11150 ns falls
* inside. Release is with in high, 20 ns ahead of a clock edge, so the wake
* pulse starts at 11550 ns.
vpd pd_src 0 pwl(0 0 9719.9n 0 9720.1n {vdd} 11329.9n {vdd} 11330.1n 0)
rpd pd_src pd 50

* MONITOR AND MACRO
xmonitor clk rst_n in pd rch vddl 0 wooshift_monitor_tb vlogic={vdd}
xdut in pd rch out vddl vddh vddhc 0 wooshift
cl out 0 1p

.control
tran 0.2n 15.4u
write macro.raw
.endc
.end
