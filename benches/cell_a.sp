wooshift cell A flip delay, kit drivers and next-stage loads

* SUPPLIES
vh vddhc 0 {vddh}
vl vddl 0 {vdd}

* INPUT DRIVERS
* the delay block's output stage, fast rise and slow fall, fed from q and qn
vq q_src 0 pwl(0 0 10n 0 10.2n {vdd} 40n {vdd} 40.2n 0)
rq q_src q 50
vqn qn_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 40n 0 40.2n {vdd})
rqn qn_src qn 50
Xa_p a qn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xa_n a qn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xan_p an q vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xan_n an q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CELL B STAND-IN
* 5 V inverters copy oa to ob 10 ns after each flip. obb starts low, so the first
* operating point holds oab high through its switch.
vob ob_src 0 pwl(0 {vddh} 20n {vddh} 20.2n 0 50n 0 50.2n {vddh})
rob ob_src ob_in 50
vobb obb_src 0 pwl(0 {vddh} 4n {vddh} 4.2n 0 20n 0 20.2n {vddh} 50n {vddh} 50.2n 0)
robb obb_src obb_in 50
Xob_p ob ob_in vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob_n ob ob_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xobb_p obb obb_in vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xobb_n obb obb_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP RELEASED
rclamp clamp 0 10k
rclamp_n clamp_n vddhc 10k

xdut a an ob obb clamp clamp_n oa oab vddhc 0 wooshift_cell_a

* NEXT-STAGE LOADS
* cell B's switch gate and kick inverter on both nodes, the buffer's first stage on oa,
* and the estimated wire between the blocks
Xsw_b1 vddhc oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_b1p oai oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_b1n oai oa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw_b2 vddhc oab vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_b2p oabi oab vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_b2n oabi oab 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbuf_p x1 oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xbuf_n x1 oa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_oa oa 0 4f
cw_oab oab 0 4f

.control
tran 0.02n 70n
let half_l = v(vddl)[0] / 2
let half_h = v(vddhc)[0] / 2
let flip_rise = -1
let flip_fall = -1
meas tran flip_rise trig v(a) val=$&half_l rise=1 targ v(oa) val=$&half_h rise=1
meas tran flip_fall trig v(an) val=$&half_l rise=1 targ v(oa) val=$&half_h fall=1
if flip_rise > 0 & flip_fall > 0
  let flip_ns = 1e9 * max(flip_rise, flip_fall)
else
  let flip_ns = -1
end
print flip_ns
.endc
.end
