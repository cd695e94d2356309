wooshift_clamp VDDL collapse and return with pd low, then a wake pulse
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp)=0 v(clamp_n)={vddh}

* SUPPLIES
* VDDL falls to 0 V in 1 us from 1 us, and returns over 10 us from 10 us
vh vddh 0 {vddh}
vl vddl 0 pwl(0 {vdd} 1u {vdd} 2u 0 10u 0 20u {vdd})

* INPUTS
* Each driver swings from 0 V to VDDL behind 5 kOhm. pd stays low, so pdn follows
* VDDL, and r carries a 100 ns wake pulse at 30 us.
vr_level r_level 0 pwl(0 0 30u 0 30.001u 1 30.101u 1 30.102u 0)
bpdn pdn_drive 0 v=v(vddl)
br r_drive 0 v=v(vddl)*v(r_level)
rpd pd 0 5k
rpdn pdn_drive pdn 5k
rr r_drive r 5k

* CLAMP AND LOADS
xdut vddl pd pdn r clamp clamp_n vddh 0 wooshift_clamp
cclamp_vss clamp 0 10f
cclamp_vddh clamp vddh 10f
cclamp_n_vss clamp_n 0 10f
cclamp_n_vddh clamp_n vddh 10f

* FIGURES
* The latch is set when clamp passes VDDH/2. The return window runs from 1 us
* after the collapse to the wake pulse.
.meas tran set_time when v(clamp)='vddh/2' rise=1
.meas tran set_us param='(set_time-1e-6)*1e6'
.meas tran set_vddl_v find v(vddl) when v(clamp)='vddh/2' rise=1
.meas tran clamp_min_v min v(clamp) from=3u to=30u
.meas tran clamp_dip_mv param='(vddh-clamp_min_v)*1e3'
.meas tran clamp_n_max_v max v(clamp_n) from=3u to=30u
.meas tran clamp_wake_v find v(clamp) at=31u
.meas tran clamp_n_wake_v find v(clamp_n) at=31u

.control
set num_threads=1
save all
tran 0.1n 31.5u
write collapse.raw
quit
.endc
.end
