wooshift output buffer delay into 1 pF, oa from a copy of cell A's output stage

* SUPPLIES
vh vddh 0 {vddh}

* OA DRIVER
* a copy of cell A's output stage: the input pull-down gated at VDDL, and the series
* switch and pull-up from VDDH, fed through 50 ohm with 200 ps edges
van an_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 30n 0 30.2n {vdd})
ran an_src an 50
voab oab_src 0 pwl(0 {vddh} 10n {vddh} 10.2n 0 30n 0 30.2n {vddh})
roab oab_src oab 50
Xpd oa an 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw mid 0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpu oa oab mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* LOADS ON OA
* cell A's charge and kick dummies, clamp device and cross-coupled gate, cell B's switch
* gate and kick inverter, the recharge block's select devices, and the wire
Xdm_oa oa 0 oa 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xdk_oa oa vddh oa vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xf_oa oa 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpu_oab vddh oa vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsw_b vddh oa vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_bp oai oa vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_bn oai oa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsel_oa oa vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsel_oab vddh oa vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_oa oa 0 4f

* CLAMP RELEASED
rclamp_n clamp_n vddh 10k

xdut oa clamp_n out vddh 0 wooshift_buffer

* OUTPUT LOAD
cw_out out 0 10f
cl out 0 1p

.control
save oa out vddh
tran 0.01n 50n
let half = v(vddh)[0] / 2
let delay_rise = -1
let delay_fall = -1
let oa_rise = -1
let oa_fall = -1
meas tran delay_rise trig v(oa) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran delay_fall trig v(oa) val=$&half fall=1 targ v(out) val=$&half fall=1
let low = 0.1 * v(vddh)[0]
let high = 0.9 * v(vddh)[0]
meas tran oa_rise trig v(oa) val=$&low rise=1 targ v(oa) val=$&high rise=1
meas tran oa_fall trig v(oa) val=$&high fall=1 targ v(oa) val=$&low fall=1
if delay_rise > 0 & delay_fall > 0
  let delay_ns = 1e9 * max(delay_rise, delay_fall)
else
  let delay_ns = -1
end
if oa_rise > 0 & oa_fall > 0
  let oa_edge_ns = 1e9 * max(oa_rise, oa_fall)
else
  let oa_edge_ns = -1
end
print delay_ns
print oa_edge_ns
.endc
.end
