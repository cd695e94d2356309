wooshift_clamp recharge pulses on r with the latch clear
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp)=0 v(clamp_n)={vddh}

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 {vdd}

* INPUTS
* pd low, pdn at VDDL, and five 100 ns pulses on r, 1 us apart from 1 us
vr_level r_level 0 pulse(0 1 1u 1n 1n 100n 1u 5)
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
.meas tran clamp_max_v max v(clamp) from=0.5u to=6u
.meas tran clamp_n_min_v min v(clamp_n) from=0.5u to=6u

.control
set num_threads=1
save all
tran 0.1n 6u
write recharge.raw
quit
.endc
.end
