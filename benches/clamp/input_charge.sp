wooshift_clamp charge drawn by pd, r and pdn for a step from 0 V to VDDL
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* COPIES
* Each copy steps one input at 100 ns with the latch clear. The step on pd sets the
* latch. r steps with pdn high, so the reset stack conducts into a clear latch.
.ic v(clamp_pd)=0 v(clamp_n_pd)={vddh} v(clamp_r)=0 v(clamp_n_r)={vddh} v(clamp_pdn)=0 v(clamp_n_pdn)={vddh}

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 {vdd}

* INPUTS
* VDDL is steady here, so plain sources at VDDL stand in for the drivers.
vpd_pd pd_drive_pd 0 pwl(0 0 100n 0 101n {vdd})
vpdn_pd pdn_drive_pd 0 {vdd}
vr_pd r_drive_pd 0 0
vpd_r pd_drive_r 0 0
vpdn_r pdn_drive_r 0 {vdd}
vr_r r_drive_r 0 pwl(0 0 100n 0 101n {vdd})
vpd_pdn pd_drive_pdn 0 0
vpdn_pdn pdn_drive_pdn 0 pwl(0 0 100n 0 101n {vdd})
vr_pdn r_drive_pdn 0 0
rpd_pd pd_drive_pd pd_pd 5k
rpdn_pd pdn_drive_pd pdn_pd 5k
rr_pd r_drive_pd r_pd 5k
rpd_r pd_drive_r pd_r 5k
rpdn_r pdn_drive_r pdn_r 5k
rr_r r_drive_r r_r 5k
rpd_pdn pd_drive_pdn pd_pdn 5k
rpdn_pdn pdn_drive_pdn pdn_pdn 5k
rr_pdn r_drive_pdn r_pdn 5k

* CLAMPS AND LOADS
xpd vddl pd_pd pdn_pd r_pd clamp_pd clamp_n_pd vddh 0 wooshift_clamp
cpd_clamp_vss clamp_pd 0 10f
cpd_clamp_vddh clamp_pd vddh 10f
cpd_clamp_n_vss clamp_n_pd 0 10f
cpd_clamp_n_vddh clamp_n_pd vddh 10f
xr vddl pd_r pdn_r r_r clamp_r clamp_n_r vddh 0 wooshift_clamp
cr_clamp_vss clamp_r 0 10f
cr_clamp_vddh clamp_r vddh 10f
cr_clamp_n_vss clamp_n_r 0 10f
cr_clamp_n_vddh clamp_n_r vddh 10f
xpdn vddl pd_pdn pdn_pdn r_pdn clamp_pdn clamp_n_pdn vddh 0 wooshift_clamp
cpdn_clamp_vss clamp_pdn 0 10f
cpdn_clamp_vddh clamp_pdn vddh 10f
cpdn_clamp_n_vss clamp_n_pdn 0 10f
cpdn_clamp_n_vddh clamp_n_pdn vddh 10f

* FIGURES
* charge drawn from 50 ns to 1 us, over VDDL
.meas tran charge_pd integ i(vpd_pd) from=50n to=1u
.meas tran charge_r integ i(vr_r) from=50n to=1u
.meas tran charge_pdn integ i(vpdn_pdn) from=50n to=1u
.meas tran cin_pd_ff param='-charge_pd/vdd*1e15'
.meas tran cin_r_ff param='-charge_r/vdd*1e15'
.meas tran cin_pdn_ff param='-charge_pdn/vdd*1e15'
.meas tran clamp_set_by_pd_v find v(clamp_pd) at=0.9u

.control
set num_threads=1
save v(clamp_pd) i(vpd_pd) i(vr_r) i(vpdn_pdn)
tran 0.05n 1.1u
quit
.endc
.end
