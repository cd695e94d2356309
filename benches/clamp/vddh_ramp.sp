wooshift_clamp VDDH ramps of 1 us and 50 us, VDDL absent or VDDL and pd present, and ramps from a clear latch
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* COPIES
* Suffix 1 or 50 is the ramp time in us. a has VDDL absent, w the same with the
* worst load (both clamp_n loads on vddh, both clamp loads on vss), p has VDDL and
* pd at full level. The copies 10, 15 and 25 start fully clear part way up the 1 us
* ramp, at VDDH 1.0, 1.5 and 2.5 V, with VDDL absent.

* START STATE
* clamp_n starts at 0.2 V and clamp at 0 V, a push toward clear
.ic v(clamp_n_1a)=0.2 v(clamp_1a)=0 v(clamp_n_1w)=0.2 v(clamp_1w)=0 v(clamp_n_1p)=0.2 v(clamp_1p)=0
.ic v(clamp_n_50a)=0.2 v(clamp_50a)=0 v(clamp_n_50w)=0.2 v(clamp_50w)=0 v(clamp_n_50p)=0.2 v(clamp_50p)=0
.ic v(clamp_n_10)=1.0 v(clamp_10)=0 v(clamp_n_15)=1.5 v(clamp_15)=0 v(clamp_n_25)=2.5 v(clamp_25)=0

* SUPPLIES
vh_1 vddh_1 0 pwl(0 0 100n 0 1100n {vddh})
vh_50 vddh_50 0 pwl(0 0 100n 0 50100n {vddh})
vh_10 vddh_10 0 pwl(0 1.0 {(1-1.0/vddh)*1u} {vddh})
vh_15 vddh_15 0 pwl(0 1.5 {(1-1.5/vddh)*1u} {vddh})
vh_25 vddh_25 0 pwl(0 2.5 {(1-2.5/vddh)*1u} {vddh})
vl_absent vddl_absent 0 0
vl_present vddl_present 0 {vdd}

* INPUTS
* pd follows VDDL behind 5 kOhm in the p copies. pdn and r are low everywhere.
bpd pd_drive 0 v=v(vddl_present)
rpd_1p pd_drive pd_1p 5k
rpd_50p pd_drive pd_50p 5k
rpd_1a pd_1a 0 5k
rpd_1w pd_1w 0 5k
rpd_50a pd_50a 0 5k
rpd_50w pd_50w 0 5k
rpdn_1a pdn_1a 0 5k
rpdn_1w pdn_1w 0 5k
rpdn_1p pdn_1p 0 5k
rpdn_50a pdn_50a 0 5k
rpdn_50w pdn_50w 0 5k
rpdn_50p pdn_50p 0 5k
rr_1a r_1a 0 5k
rr_1w r_1w 0 5k
rr_1p r_1p 0 5k
rr_50a r_50a 0 5k
rr_50w r_50w 0 5k
rr_50p r_50p 0 5k
rpd_10 pd_10 0 5k
rpdn_10 pdn_10 0 5k
rr_10 r_10 0 5k
rpd_15 pd_15 0 5k
rpdn_15 pdn_15 0 5k
rr_15 r_15 0 5k
rpd_25 pd_25 0 5k
rpdn_25 pdn_25 0 5k
rr_25 r_25 0 5k

* CLAMPS AND LOADS
x1a vddl_absent pd_1a pdn_1a r_1a clamp_1a clamp_n_1a vddh_1 0 wooshift_clamp
c1a_clamp_vss clamp_1a 0 10f
c1a_clamp_vddh clamp_1a vddh_1 10f
c1a_clamp_n_vss clamp_n_1a 0 10f
c1a_clamp_n_vddh clamp_n_1a vddh_1 10f
x1w vddl_absent pd_1w pdn_1w r_1w clamp_1w clamp_n_1w vddh_1 0 wooshift_clamp
c1w_clamp_vss clamp_1w 0 20f
c1w_clamp_n_vddh clamp_n_1w vddh_1 20f
x1p vddl_present pd_1p pdn_1p r_1p clamp_1p clamp_n_1p vddh_1 0 wooshift_clamp
c1p_clamp_vss clamp_1p 0 10f
c1p_clamp_vddh clamp_1p vddh_1 10f
c1p_clamp_n_vss clamp_n_1p 0 10f
c1p_clamp_n_vddh clamp_n_1p vddh_1 10f
x50a vddl_absent pd_50a pdn_50a r_50a clamp_50a clamp_n_50a vddh_50 0 wooshift_clamp
c50a_clamp_vss clamp_50a 0 10f
c50a_clamp_vddh clamp_50a vddh_50 10f
c50a_clamp_n_vss clamp_n_50a 0 10f
c50a_clamp_n_vddh clamp_n_50a vddh_50 10f
x50w vddl_absent pd_50w pdn_50w r_50w clamp_50w clamp_n_50w vddh_50 0 wooshift_clamp
c50w_clamp_vss clamp_50w 0 20f
c50w_clamp_n_vddh clamp_n_50w vddh_50 20f
x50p vddl_present pd_50p pdn_50p r_50p clamp_50p clamp_n_50p vddh_50 0 wooshift_clamp
c50p_clamp_vss clamp_50p 0 10f
c50p_clamp_vddh clamp_50p vddh_50 10f
c50p_clamp_n_vss clamp_n_50p 0 10f
c50p_clamp_n_vddh clamp_n_50p vddh_50 10f
x10 vddl_absent pd_10 pdn_10 r_10 clamp_10 clamp_n_10 vddh_10 0 wooshift_clamp
c10_clamp_vss clamp_10 0 10f
c10_clamp_vddh clamp_10 vddh_10 10f
c10_clamp_n_vss clamp_n_10 0 10f
c10_clamp_n_vddh clamp_n_10 vddh_10 10f
x15 vddl_absent pd_15 pdn_15 r_15 clamp_15 clamp_n_15 vddh_15 0 wooshift_clamp
c15_clamp_vss clamp_15 0 10f
c15_clamp_vddh clamp_15 vddh_15 10f
c15_clamp_n_vss clamp_n_15 0 10f
c15_clamp_n_vddh clamp_n_15 vddh_15 10f
x25 vddl_absent pd_25 pdn_25 r_25 clamp_25 clamp_n_25 vddh_25 0 wooshift_clamp
c25_clamp_vss clamp_25 0 10f
c25_clamp_vddh clamp_25 vddh_25 10f
c25_clamp_n_vss clamp_n_25 0 10f
c25_clamp_n_vddh clamp_n_25 vddh_25 10f

* FIGURES
* The 1 us copies are read to 3 us and the 50 us ones to the end.
.meas tran clamp_n_max_1a_v max v(clamp_n_1a) from=0 to=3u
.meas tran clamp_n_max_1w_v max v(clamp_n_1w) from=0 to=3u
.meas tran clamp_n_max_1p_v max v(clamp_n_1p) from=0 to=3u
.meas tran clamp_n_max_50a_v max v(clamp_n_50a) from=0 to=52u
.meas tran clamp_n_max_50w_v max v(clamp_n_50w) from=0 to=52u
.meas tran clamp_n_max_50p_v max v(clamp_n_50p) from=0 to=52u
.meas tran clamp_end_1a_v find v(clamp_1a) at=3u
.meas tran clamp_end_1w_v find v(clamp_1w) at=3u
.meas tran clamp_end_1p_v find v(clamp_1p) at=3u
.meas tran clamp_end_50a_v find v(clamp_50a) at=52u
.meas tran clamp_end_50w_v find v(clamp_50w) at=52u
.meas tran clamp_end_50p_v find v(clamp_50p) at=52u

* sense of the 1 us copy with VDDL absent, as VDDH passes 2.5 V
.meas tran sense_2v5_v find v(x1a.sense) when v(vddh_1)=2.5 rise=1

* time from the start to clamp_n below 0.5 V in the copies started clear
.meas tran set_time_10 when v(clamp_n_10)=0.5 fall=1
.meas tran set_time_15 when v(clamp_n_15)=0.5 fall=1
.meas tran set_time_25 when v(clamp_n_25)=0.5 fall=1
.meas tran set_1v0_ns param='set_time_10*1e9'
.meas tran set_1v5_ns param='set_time_15*1e9'
.meas tran set_2v5_ns param='set_time_25*1e9'
.meas tran clamp_end_1v0_v find v(clamp_10) at=3u
.meas tran clamp_end_1v5_v find v(clamp_15) at=3u
.meas tran clamp_end_2v5_v find v(clamp_25) at=3u

.control
set num_threads=1
save all
tran 0.5n 52u
write vddh_ramp.raw
quit
.endc
.end
