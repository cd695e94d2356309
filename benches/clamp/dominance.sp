wooshift_clamp r and pdn driven high while VDDL is absent
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp)={vddh} v(clamp_n)=0

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 0

* INPUTS
* r and pdn come from drivers at the corner's VDDL level although the clamp's vddl is
* absent, as from a domain that powers up first. pdn rises at 0.5 us, and r pulses five
* times for 100 ns, 1 us apart from 1 us, then stays high from 6 us.
vpdn_drive pdn_drive 0 pwl(0 0 0.5u 0 0.501u {vdd})
vr_drive r_drive 0 pwl(0 0 1u 0 1.001u {vdd} 1.101u {vdd} 1.102u 0
+ 2u 0 2.001u {vdd} 2.101u {vdd} 2.102u 0 3u 0 3.001u {vdd} 3.101u {vdd} 3.102u 0
+ 4u 0 4.001u {vdd} 4.101u {vdd} 4.102u 0 5u 0 5.001u {vdd} 5.101u {vdd} 5.102u 0
+ 6u 0 6.001u {vdd})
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
.meas tran clamp_min_v min v(clamp) from=0.2u to=8u
.meas tran clamp_drop_mv param='(vddh-clamp_min_v)*1e3'
.meas tran clamp_n_max_v max v(clamp_n) from=0.2u to=8u

.control
set num_threads=1
save all
tran 0.1n 8u
write dominance.raw
quit
.endc
.end
