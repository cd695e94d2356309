wooshift_clamp reset by r from set, blocked by pd, and r with pd and pdn both forced high
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp)={vddh} v(clamp_n)=0

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 {vdd}

* INPUTS
* Each driver swings from 0 V to VDDL in 1 ns behind 5 kOhm. pd is high to 0.5 us
* and again from 2 us, and pdn is its complement, except from 4 us to 5 us, where it is
* forced high beside pd (not a legal input). r pulses for 100 ns at 1 us, 3 us and 4.5 us.
vpd_level pd_level 0 pwl(0 1 0.5u 1 0.501u 0 2u 0 2.001u 1)
vpdn_level pdn_level 0 pwl(0 0 0.5u 0 0.501u 1 2u 1 2.001u 0 4u 0 4.001u 1 5u 1 5.001u 0)
vr_level r_level 0 pwl(0 0 1u 0 1.001u 1 1.101u 1 1.102u 0
+ 3u 0 3.001u 1 3.101u 1 3.102u 0 4.5u 0 4.501u 1 4.601u 1 4.602u 0)
bpd pd_drive 0 v=v(vddl)*v(pd_level)
bpdn pdn_drive 0 v=v(vddl)*v(pdn_level)
br r_drive 0 v=v(vddl)*v(r_level)
rpd pd_drive pd 5k
rpdn pdn_drive pdn 5k
rr r_drive r 5k

* CLAMP AND LOADS
xdut vddl pd pdn r clamp clamp_n vddh 0 wooshift_clamp
cclamp_vss clamp 0 10f
cclamp_vddh clamp vddh 10f
cclamp_n_vss clamp_n 0 10f
cclamp_n_vddh clamp_n vddh 10f

* FIGURES
* Times run from r passing VDDL/2 to clamp falling and clamp_n rising past VDDH/2.
.meas tran clear_time trig v(r) val='vdd/2' rise=1 targ v(clamp) val='vddh/2' fall=1
.meas tran clamp_n_time trig v(r) val='vdd/2' rise=1 targ v(clamp_n) val='vddh/2' rise=1
.meas tran clear_ns param='clear_time*1e9'
.meas tran clamp_n_ns param='clamp_n_time*1e9'
.meas tran clamp_cleared_v find v(clamp) at=1.9u
.meas tran clamp_pd_min_v min v(clamp) from=3u to=3.3u
.meas tran clamp_forced_min_v min v(clamp) from=4.5u to=4.8u
.meas tran clamp_n_forced_max_v max v(clamp_n) from=4.5u to=4.8u
.meas tran clamp_end_v find v(clamp) at=5.4u
.meas tran clamp_n_end_v find v(clamp_n) at=5.4u

.control
set num_threads=1
save all
tran 0.1n 5.5u
write reset.raw
quit
.endc
.end
