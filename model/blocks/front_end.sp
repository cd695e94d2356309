wooshift model block run, front end loaded by cells A and B, the recharge shifter and the clamp inputs
.include header.spice
.include cells.spice
.include point.spice

* SUPPLIES
vl vddl 0 {vl_run}
vh vddh 0 {vh_run}

* STIMULUS
* clamp released at 20 ns, edge pair, pd pulse, rch pulse, then in held off by the clamp until 360 ns
vin in_src 0 pwl(0 0 40n 0 40.2n {vl_run} 80n {vl_run} 80.2n 0 320n 0 320.2n {vl_run})
rin in_src in 50
vpd pd_src 0 pwl(0 0 120n 0 120.2n {vl_run} 140n {vl_run} 140.2n 0)
rpd pd_src pd 50
vrch rch_src 0 pwl(0 0 160n 0 160.2n {vl_run} 260n {vl_run} 260.2n 0)
rrch rch_src rch 50
vclamp clamp_src 0 pwl(0 {vh_run} 20n {vh_run} 21n 0 300n 0 301n {vh_run} 360n {vh_run} 361n 0)
rclamp clamp_src clamp 1k
vclamp_n clamp_n_src 0 pwl(0 0 20n 0 21n {vh_run} 300n {vh_run} 301n 0 360n 0 361n {vh_run})
rclamp_n clamp_n_src clamp_n 1k

Xdelay in pd rch clamp a an b bn r rn pdn pds vddl 0 wooshift_delay

* NEXT STAGES
Xcell_a a an ob obb clamp clamp_n oa oab vddh 0 wooshift_cell_a
Xcell_b b bn oa oab ob obb vddh 0 wooshift_cell_b
Xrecharge r rn clamp oa oab vddh 0 wooshift_recharge
* the clamp's pd set device and reset stack device, as gate loads
Xset_load 0 pds 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_load 0 pdn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE LOADS
Cw_a a 0 3f
Cw_an an 0 3f
Cw_b b 0 3f
Cw_bn bn 0 3f
Cw_r r 0 3f
Cw_rn rn 0 3f
Cw_pdn pdn 0 2f
Cw_pds pds 0 2f
Cw_oa oa 0 4f
Cw_oab oab 0 4f
Cw_ob ob 0 4f
Cw_obb obb 0 4f

.control
save in pd rch clamp a an b bn r pds xdelay.q xdelay.bdone
tran 0.1n 400n
meas tran fe_rise trig v(in) val=$&vl_half td=30n rise=1 targ v(a) val=$&vl_half td=30n rise=1
meas tran fe_fall trig v(in) val=$&vl_half td=70n fall=1 targ v(an) val=$&vl_half td=70n rise=1
meas tran td trig v(a) val=$&vl_half td=30n rise=1 targ v(b) val=$&vl_half td=30n rise=1
meas tran min_pulse trig v(xdelay.q) val=$&vl_half td=30n rise=1 targ v(xdelay.bdone) val=$&vl_half td=30n rise=1
meas tran pds_delay trig v(pd) val=$&vl_half td=100n rise=1 targ v(pds) val=$&vl_half td=100n rise=1
meas tran r_delay trig v(rch) val=$&vl_half td=150n rise=1 targ v(r) val=$&vl_half td=150n rise=1
meas tran hold_delay trig v(clamp) val=$&vh_half td=340n fall=1 targ v(a) val=$&vl_half td=340n rise=1
.endc
.end
