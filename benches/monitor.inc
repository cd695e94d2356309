.subckt wooshift_monitor_tb clk rst_n in pd rch vddl vss vlogic=1.8

* INPUT BRIDGES
aclk [%vd(clk vss)] [clk_d] monitor_adc
arst [%vd(rst_n vss)] [rst_n_d] monitor_adc
ain [%vd(in vss)] [in_d] monitor_adc
apd [%vd(pd vss)] [pd_d] monitor_adc
.model monitor_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=10p fall_delay=10p

* MONITOR
amonitor [pd_d in_d rst_n_d clk_d] [rch_d] monitor_cosim
.model monitor_cosim d_cosim simulation="$ROOT/build/monitor/wooshift_monitor.so" delay=10p

* OUTPUT BRIDGE AND BUFFER
adac [rch_d] [%vd(rch_a vss)] monitor_dac
.model monitor_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=10p t_fall=10p input_load=1f
xbuffer rch_a vss vss vddl vddl rch sky130_fd_sc_hd__buf_2

.ends wooshift_monitor_tb
