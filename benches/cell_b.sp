wooshift cell B flip delay, kit drivers and next-stage loads

* SUPPLIES
vh vddhc 0 {vddh}
vl vddl 0 {vdd}

* INPUT DRIVERS
* the delay block's b and bn output stage, fed from its s2 and s3
vs2 s2_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 50n 0 50.2n {vdd})
rs2 s2_src s2 50
vs3 s3_src 0 pwl(0 0 20n 0 20.2n {vdd} 50n {vdd} 50.2n 0)
rs3 s3_src s3 50
Xb_p b s2 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xb_n b s2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbn_p bn s3 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xbn_n bn s3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CELL A STAND-IN
* 5 V inverters flip oa and oab 10 ns before each edge of b
voa oa_src 0 pwl(0 {vddh} 10n {vddh} 10.2n 0 40n 0 40.2n {vddh})
roa oa_src oa_in 50
voab oab_src 0 pwl(0 0 10n 0 10.2n {vddh} 40n {vddh} 40.2n 0)
roab oab_src oab_in 50
Xoa_p oa oa_in vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xoa_n oa oa_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoab_p oab oab_in vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xoab_n oab oab_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut b bn oa oab ob obb vddhc 0 wooshift_cell_b

* NEXT-STAGE LOADS
* cell A's switch gate and kick inverter on both nodes, and the estimated wire between the blocks
Xsw_a1 vddhc ob vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_a1p obi ob vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_a1n obi ob 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw_a2 vddhc obb vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_a2p obbi obb vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_a2n obbi obb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_ob ob 0 4f
cw_obb obb 0 4f

.control
tran 0.02n 70n
let half_l = v(vddl)[0] / 2
let half_h = v(vddhc)[0] / 2
let flip_rise = -1
let flip_fall = -1
meas tran flip_rise trig v(b) val=$&half_l rise=1 targ v(ob) val=$&half_h rise=1
meas tran flip_fall trig v(bn) val=$&half_l rise=1 targ v(ob) val=$&half_h fall=1
if flip_rise > 0 & flip_fall > 0
  let flip_ns = 1e9 * max(flip_rise, flip_fall)
else
  let flip_ns = -1
end
print flip_ns
.endc
.end
