wooshift clamp set delay, front-end pd driver and the gates the clamp drives

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 {vdd}

* INPUT DRIVERS
* pdn through 50 ohm into the front end's pds stage, which drives pd with its
* fast rise. r clears the latch first, and clamp_n then has 270 ns to settle at
* VDDH: a latch only partly cleared sets sooner, so the set is timed only from
* clamp_n within 20 mV of VDDH. At 70 ns the schematic's clamp_n was still 0.12 V
* short of it at ss 125 C.
vpdn pdn_src 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
rpdn pdn_src pdn 50
vr r_src 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
rr r_src r 50
Xpds_p pd pdn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpds_n pd pdn pds1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpds_r1 pds1 vddl pds2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.67 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpds_r2 pds2 vddl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.67 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpds_c pd 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_pd pd 0 2f
cw_pdn pdn 0 2f
cw_r r 0 3f

xdut vddl pd pdn r clamp clamp_n vddh 0 wooshift_clamp

* LOADS ON CLAMP
* cell A's oa forcing device, the front end's hold level-down and the recharge enable
Xf_oa 0 clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_p1 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p2 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p3 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_n holdn clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xen_c vddh clamp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_clamp clamp 0 5f

* LOADS ON CLAMP_N
* cell A's oab forcing device and the buffer's gated first stage with oa high
Xf_oab vddh clamp_n vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp1a x1 vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xp1b x1 clamp_n vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xn1a x1 vddh n1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b n1 clamp_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1h x1 clamp_n n1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp2 x2 x1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 x2 x1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clamp_n clamp_n 0 5f

.control
save v(pd) v(clamp_n) v(vddl) v(vddh)
tran 0.02n 310n
let half_l = v(vddl)[0] / 2
let half_h = v(vddh)[0] / 2
let high_h = v(vddh)[0] - 0.02
let cleared = -1
let set_delay = -1
meas tran cleared find v(clamp_n) at=299n
meas tran set_delay trig v(pd) val=$&half_l rise=1 td=290n targ v(clamp_n) val=$&half_h fall=1 td=290n
* No figure is printed unless the latch was cleared and then set, so the row fails.
if cleared > high_h & set_delay > 0
  let set_ns = 1e9 * set_delay
  print set_ns
else
  echo "clamp_block: clamp_n at $&cleared V before pd, or no set edge; no set_ns"
end
.endc
.end
