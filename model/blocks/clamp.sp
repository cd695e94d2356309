wooshift model block run, clamp loaded by cells A and B, the buffer, the recharge enable and the front end's hold gate
.include header.spice
.include cells.spice
.include point.spice

* SUPPLIES
* VDDL falls from 500 ns to 0 V over 20 us for the sense threshold
vl vddl 0 pwl(0 {vl_run} 500n {vl_run} 20.5u 0)
vh vddh 0 {vh_run}

* STIMULUS
* set at power-up, wake at 50 ns, set by pd at 200 ns, wake at 300 ns.
* The pds fall is stretched over 2 ns as the front end drives it.
vpds pds_src 0 pwl(0 {vl_run} 20n {vl_run} 22n 0 200n 0 200.2n {vl_run} 250n {vl_run} 252n 0)
rpds pds_src pds 50
vpdn pdn_src 0 pwl(0 0 20n 0 20.2n {vl_run} 200n {vl_run} 200.2n 0 250n 0 250.2n {vl_run} 500n {vl_run} 20.5u 0)
rpdn pdn_src pdn 50
vr r_src 0 pwl(0 0 50n 0 50.2n {vl_run} 150n {vl_run} 150.2n 0 300n 0 300.2n {vl_run} 400n {vl_run} 400.2n 0)
rr r_src r 50
vrn rn_src 0 pwl(0 {vl_run} 50n {vl_run} 50.2n 0 150n 0 150.2n {vl_run} 300n {vl_run} 300.2n 0 400n 0 400.2n {vl_run} 500n {vl_run} 20.5u 0)
rrn rn_src rn 50
van an_src 0 pwl(0 {vl_run} 500n {vl_run} 20.5u 0)
ran an_src an 50
rb b 0 50
rbn an bn 50
ra a 0 50

Xclamp vddl pds pdn r clamp clamp_n vddh 0 wooshift_clamp

* NEXT STAGES
Xcell_a a an ob obb clamp clamp_n oa oab vddh 0 wooshift_cell_a
Xcell_b b bn oa oab ob obb vddh 0 wooshift_cell_b
Xrecharge r rn clamp oa oab vddh 0 wooshift_recharge
Xbuffer oa clamp_n out vddh 0 wooshift_buffer
cl out 0 1p
* the front end's hold level-down
Xhold_p1 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p2 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p3 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_n holdn clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
Cw_r r 0 3f
Cw_rn rn 0 3f
Cw_pdn pdn 0 2f
Cw_pds pds 0 2f
Cw_oa oa 0 4f
Cw_oab oab 0 4f
Cw_clamp clamp 0 5f
Cw_clamp_n clamp_n 0 5f

.control
save vddl pds r clamp clamp_n vh#branch
tran 0.1n 21u 0 10n
let i_vddh = -vh#branch
meas tran clamp_set trig v(pds) val=$&vl_half td=190n rise=1 targ v(clamp_n) val=$&vh_half td=190n fall=1
meas tran clamp_release trig v(r) val=$&vl_half td=290n rise=1 targ v(clamp) val=$&vh_half td=290n fall=1
meas tran clamp_n_release trig v(r) val=$&vl_half td=290n rise=1 targ v(clamp_n) val=$&vh_half td=290n rise=1
meas tran i_static avg i_vddh from=420n to=495n
meas tran sense find v(vddl) when v(clamp_n)=$&vh_half td=450n fall=1
.endc
.end
