wooshift front end, input to cell A drive, with the gates it drives as load

* SUPPLIES
vl vddl 0 {vdd}

* INPUTS
* one rising and one falling input edge, each well after the handshake has settled
vin in_src 0 pwl(0 0 15n 0 15.2n {vdd} 40n {vdd} 40.2n 0)
rin in_src in 50
vpd pd_src 0 0
rpd pd_src pd 50
vrch rch_src 0 0
rrch rch_src rch 50

* CLAMP RELEASED
rclamp clamp 0 10k

xdut in pd rch clamp a an b bn r rn pdn pds vddl 0 wooshift_delay

* CELL A INPUTS
* pull-down and charge dummy of each half, the dummies' channel on the grounded side
Xpd_oab oab_l a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdm_oa 0 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xpd_oa oa_l an 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdm_oab 0 an 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
rl_oa oa_l 0 1meg
rl_oab oab_l 0 1meg

* CELL B INPUTS
Xpd_obb obb_l b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpd_ob ob_l bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the input keepers' upper devices, off with their gates on the loaded outputs
Xkb_2 b obb_l kb_l 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbn_2 bn ob_l kbn_l 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
rl_ob ob_l 0 1meg
rl_obb obb_l 0 1meg
rl_kb kb_l 0 1meg
rl_kbn kbn_l 0 1meg

* CLAMP AND RECHARGE INPUTS
Xsetpd set_l pds 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xresetpdn reset_l pdn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xresetr reset_l r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrh_n rh_l r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_n rhn_l rn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
rl_set set_l 0 1meg
rl_reset reset_l 0 1meg
rl_rh rh_l 0 1meg
rl_rhn rhn_l 0 1meg

* WIRES BETWEEN THE BLOCKS
cw_a a 0 3f
cw_an an 0 3f
cw_b b 0 3f
cw_bn bn 0 3f
cw_r r 0 3f
cw_rn rn 0 3f
cw_pdn pdn 0 2f
cw_pds pds 0 2f

.control
save in a an vddl
tran 0.01n 60n
let half = v(vddl)[0] / 2
let pass_rise = -1
let pass_fall = -1
meas tran pass_rise trig v(in) val=$&half rise=1 targ v(a) val=$&half rise=1 td=14n
meas tran pass_fall trig v(in) val=$&half fall=1 targ v(an) val=$&half rise=1 td=39n
if pass_rise > 0 & pass_fall > 0
  let pass_ns = 1e9 * max(pass_rise, pass_fall)
else
  let pass_ns = -1
end
print pass_ns
.endc
.end
