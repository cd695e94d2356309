wooshift model block run, cells A and B with the recharge block and the buffer's first stage as load
.include header.spice
.include cells.spice
.include point.spice

* SUPPLIES
* vhc feeds the cells and vh the recharge block, vhb the buffer load whose own energy the buffer run takes
vl vddl 0 {vl_run}
vhc vddhc 0 {vh_run}
vh vddh 0 {vh_run}
vhb vddhb 0 {vh_run}

* STIMULUS
* q and qn stand for the C-element; the b drivers see the same edges t_d later.
* One unmeasured edge pair, the measured pair at 80 and 120 ns, then in high without
* recharge until the rch pulse at t_stop - 200 ns.
.param t_r={t_stop-200n}
vq q_src 0 pwl(0 0 10n 0 10.2n {vl_run} 40n {vl_run} 40.2n 0 80n 0 80.2n {vl_run} 120n {vl_run} 120.2n 0 160n 0 160.2n {vl_run})
rq q_src q 50
vqn qn_src 0 pwl(0 {vl_run} 10n {vl_run} 10.2n 0 40n 0 40.2n {vl_run} 80n {vl_run} 80.2n 0 120n 0 120.2n {vl_run} 160n {vl_run} 160.2n 0)
rqn qn_src qn 50
vqd qd_src 0 pwl(0 0 {10n+t_shift} 0 {10.2n+t_shift} {vl_run} {40n+t_shift} {vl_run} {40.2n+t_shift} 0 {80n+t_shift} 0 {80.2n+t_shift} {vl_run} {120n+t_shift} {vl_run} {120.2n+t_shift} 0 {160n+t_shift} 0 {160.2n+t_shift} {vl_run})
rqd qd_src qd 50
vqdn qdn_src 0 pwl(0 {vl_run} {10n+t_shift} {vl_run} {10.2n+t_shift} 0 {40n+t_shift} 0 {40.2n+t_shift} {vl_run} {80n+t_shift} {vl_run} {80.2n+t_shift} 0 {120n+t_shift} 0 {120.2n+t_shift} {vl_run} {160n+t_shift} {vl_run} {160.2n+t_shift} 0)
rqdn qdn_src qdn 50
vr r_src 0 pwl(0 0 {t_r} 0 {t_r+0.2n} {vl_run} {t_r+100n} {vl_run} {t_r+100.2n} 0)
rr r_src r 50
vrn rn_src 0 pwl(0 {vl_run} {t_r} {vl_run} {t_r+0.2n} 0 {t_r+100n} 0 {t_r+100.2n} {vl_run})
rrn rn_src rn 50

* FRONT-END OUTPUT STAGES
* the sizes of the delay block's drivers, fast rise and slow fall
Xa_p a qn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xa_n a qn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xan_p an q vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xan_n an q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb_p b qdn vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xb_n b qdn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbn_p bn qd vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xbn_n bn qd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP RELEASED
rclamp clamp 0 10k
rclamp_n clamp_n vddh 10k

Xcell_a a an ob obb clamp clamp_n oa oab vddhc 0 wooshift_cell_a
Xcell_b b bn oa oab ob obb vddhc 0 wooshift_cell_b

* NEXT STAGES
Xrecharge r rn clamp oa oab vddh 0 wooshift_recharge
Xbuffer oa clamp_n out vddhb 0 wooshift_buffer
cl out 0 1p

* ESTIMATED WIRE LOADS
Cw_a a 0 3f
Cw_an an 0 3f
Cw_b b 0 3f
Cw_bn bn 0 3f
Cw_r r 0 3f
Cw_rn rn 0 3f
Cw_oa oa 0 4f
Cw_oab oab 0 4f
Cw_ob ob 0 4f
Cw_obb obb 0 4f

.control
save a an oa vhc#branch vh#branch
tran 0.1n $&t_stop_run
meas tran core_rise trig v(a) val=$&vl_half td=70n rise=1 targ v(oa) val=$&vh_half td=70n rise=1
meas tran core_fall trig v(an) val=$&vl_half td=110n rise=1 targ v(oa) val=$&vh_half td=110n fall=1
meas tran oa_rise_slew trig v(oa) val=$&vh_10 td=70n rise=1 targ v(oa) val=$&vh_90 td=70n rise=1
meas tran oa_fall_slew trig v(oa) val=$&vh_90 td=110n fall=1 targ v(oa) val=$&vh_10 td=110n fall=1
let i_vddh = -(vhc#branch + vh#branch)
meas tran q_cycle integ i_vddh from=75n to=155n
meas tran i_idle avg i_vddh from=$&t_idle_from to=$&t_idle_to
meas tran oa_start find v(oa) at=$&t_idle_from
meas tran oa_end find v(oa) at=$&t_idle_to
meas tran q_rch integ i_vddh from=$&t_rch_from to=$&t_stop_run
.endc
.end
