wooshift_clamp r pulses with pdn high while VDDL is held just below the sense threshold
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0
.csparam sense_half={vddh/2}

* START STATE
.ic v(clamp_20)={vddh} v(clamp_n_20)=0 v(clamp_50)={vddh} v(clamp_n_50)=0 v(clamp_100)={vddh} v(clamp_n_100)=0

* SUPPLIES
* The control section first finds the threshold (sense at VDDH/2) with a DC sweep of
* vl_20, and then holds VDDL 20, 50 and 100 mV below it in the three copies.
vh vddh 0 {vddh}
vl_20 vddl_20 0 {vdd}
vl_50 vddl_50 0 {vdd}
vl_100 vddl_100 0 {vdd}

* INPUTS
* pd low and pdn at VDDL. r pulses five times for 100 ns at VDDL, 1 us apart from 1 us.
vr_level r_level 0 pulse(0 1 1u 1n 1n 100n 1u 5)
bpdn_20 pdn_drive_20 0 v=v(vddl_20)
br_20 r_drive_20 0 v=v(vddl_20)*v(r_level)
rpd_20 pd_20 0 5k
rpdn_20 pdn_drive_20 pdn_20 5k
rr_20 r_drive_20 r_20 5k
bpdn_50 pdn_drive_50 0 v=v(vddl_50)
br_50 r_drive_50 0 v=v(vddl_50)*v(r_level)
rpd_50 pd_50 0 5k
rpdn_50 pdn_drive_50 pdn_50 5k
rr_50 r_drive_50 r_50 5k
bpdn_100 pdn_drive_100 0 v=v(vddl_100)
br_100 r_drive_100 0 v=v(vddl_100)*v(r_level)
rpd_100 pd_100 0 5k
rpdn_100 pdn_drive_100 pdn_100 5k
rr_100 r_drive_100 r_100 5k

* CLAMPS AND LOADS
x20 vddl_20 pd_20 pdn_20 r_20 clamp_20 clamp_n_20 vddh 0 wooshift_clamp
c20_clamp_vss clamp_20 0 10f
c20_clamp_vddh clamp_20 vddh 10f
c20_clamp_n_vss clamp_n_20 0 10f
c20_clamp_n_vddh clamp_n_20 vddh 10f
x50 vddl_50 pd_50 pdn_50 r_50 clamp_50 clamp_n_50 vddh 0 wooshift_clamp
c50_clamp_vss clamp_50 0 10f
c50_clamp_vddh clamp_50 vddh 10f
c50_clamp_n_vss clamp_n_50 0 10f
c50_clamp_n_vddh clamp_n_50 vddh 10f
x100 vddl_100 pd_100 pdn_100 r_100 clamp_100 clamp_n_100 vddh 0 wooshift_clamp
c100_clamp_vss clamp_100 0 10f
c100_clamp_vddh clamp_100 vddh 10f
c100_clamp_n_vss clamp_n_100 0 10f
c100_clamp_n_vddh clamp_n_100 vddh 10f

* FIGURES
.meas tran clamp_min_20_v min v(clamp_20) from=0.5u to=6u
.meas tran clamp_min_50_v min v(clamp_50) from=0.5u to=6u
.meas tran clamp_min_100_v min v(clamp_100) from=0.5u to=6u
.meas tran clamp_drop_20_mv param='(vddh-clamp_min_20_v)*1e3'
.meas tran clamp_drop_50_mv param='(vddh-clamp_min_50_v)*1e3'
.meas tran clamp_drop_100_mv param='(vddh-clamp_min_100_v)*1e3'
.meas tran present_max_20_v max v(x20.present) from=0.5u to=6u

.control
set num_threads=1
save v(vddl_20) v(x20.sense)
dc vl_20 0 2 1m
meas dc threshold_v find v(vddl_20) when v(x20.sense)=$&sense_half fall=1
let level_20 = threshold_v - 0.02
let level_50 = threshold_v - 0.05
let level_100 = threshold_v - 0.1
echo "vddl_20_v = $&level_20"
alter vl_20 dc = $&level_20
alter vl_50 dc = $&level_50
alter vl_100 dc = $&level_100
save all
tran 0.1n 6u
write marginal.raw
quit
.endc
.end
