wooshift_clamp idle currents, one copy held clear with VDDL present and one set with VDDL absent
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp_c)=0 v(clamp_n_c)={vddh}
.ic v(clamp_s)={vddh} v(clamp_n_s)=0

* SUPPLIES
* Each copy has its own VDDH source, so that its current is read alone.
vh_c vddh_c 0 {vddh}
vh_s vddh_s 0 {vddh}
vl_c vddl_c 0 {vdd}
vl_s vddl_s 0 0

* INPUTS
* pd low, so pdn sits at VDDL and r is low
rpd_c pd_c 0 5k
bpdn_c pdn_drive_c 0 v=v(vddl_c)
rpdn_c pdn_drive_c pdn_c 5k
rr_c r_c 0 5k
rpd_s pd_s 0 5k
bpdn_s pdn_drive_s 0 v=v(vddl_s)
rpdn_s pdn_drive_s pdn_s 5k
rr_s r_s 0 5k

* CLAMPS AND LOADS
xclear vddl_c pd_c pdn_c r_c clamp_c clamp_n_c vddh_c 0 wooshift_clamp
cclamp_c_vss clamp_c 0 10f
cclamp_c_vddh clamp_c vddh_c 10f
cclamp_n_c_vss clamp_n_c 0 10f
cclamp_n_c_vddh clamp_n_c vddh_c 10f
xset vddl_s pd_s pdn_s r_s clamp_s clamp_n_s vddh_s 0 wooshift_clamp
cclamp_s_vss clamp_s 0 10f
cclamp_s_vddh clamp_s vddh_s 10f
cclamp_n_s_vss clamp_n_s 0 10f
cclamp_n_s_vddh clamp_n_s vddh_s 10f

.control
set num_threads=1
save v(clamp_c) v(clamp_s) i(vh_c) i(vh_s) @m.xclear.xpullup1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 10u

* FIGURES
* averages over the last 2 us of 10 us
let isense = abs(@m.xclear.xpullup1.msky130_fd_pr__pfet_g5v0d10v5[id])
let ivddh_c = -i(vh_c)
let ivddh_s = -i(vh_s)
meas tran isense_clear avg isense from=8u to=10u
meas tran ivddh_clear avg ivddh_c from=8u to=10u
meas tran ivddh_set avg ivddh_s from=8u to=10u
meas tran clamp_clear_v find v(clamp_c) at=10u
meas tran clamp_set_v find v(clamp_s) at=10u
let isense_clear_ua = isense_clear*1e6
let ivddh_clear_ua = ivddh_clear*1e6
let leakage_clear_na = (ivddh_clear-isense_clear)*1e9
let ivddh_set_na = ivddh_set*1e9
echo "isense_clear_ua = $&isense_clear_ua"
echo "ivddh_clear_ua = $&ivddh_clear_ua"
echo "leakage_clear_na = $&leakage_clear_na"
echo "ivddh_set_na = $&ivddh_set_na"
quit
.endc
.end
