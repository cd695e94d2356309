wooshift recharge block, restore time of a drooped oa node over one recharge pulse

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 {vdd}

* R DRIVERS
* the delay block's r and rn output stages, fed from rx and ry, one 100 ns pulse from 10 ns
vrx rx_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 110n 0 110.2n {vdd})
rrx rx_src rx 50
vry ry_src 0 pwl(0 0 10n 0 10.2n {vdd} 110n {vdd} 110.2n 0)
rry ry_src ry 50
Xr_p r rx vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xr_n r rx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrn_p rn ry vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrn_n rn ry 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_r r 0 3f
cw_rn rn 0 3f

* CLAMP RELEASED
rclamp clamp 0 10k

xdut r rn clamp oa oab vddh 0 wooshift_recharge

* CELL A STAND-IN
* oa floats high with the cell's node and gate loads and starts 0.3 V drooped. oab is
* held by a minimum 5 V pull-down, weaker than the cell's own, so any lift shows up.
coa oa 0 20f
coab oab 0 20f
Xpd_oab oab vddl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ic v(oa)={vddh - 0.3}

.control
save r oa oab vddh vddl
tran 0.05n 150n
let half_l = v(vddl)[0] / 2
let near_top = v(vddh)[0] - 0.05
let restore = -1
let oab_max = -1
meas tran restore trig v(r) val=$&half_l rise=1 targ v(oa) val=$&near_top rise=1
meas tran oab_max max v(oab) from=5n to=150n
if restore > 0
  let restore_ns = 1e9 * restore
else
  let restore_ns = -1
end
if oab_max > -1
  let oab_lift_mv = 1000 * oab_max
else
  let oab_lift_mv = -1
end
print restore_ns
print oab_lift_mv
.endc
.end
