wooshift_clamp VDDL falling from full level to 0 V in 50 us with the latch clear
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* START STATE
.ic v(clamp)=0 v(clamp_n)={vddh}

* SUPPLIES
vh vddh 0 {vddh}
vl vddl 0 pwl(0 {vdd} 1u {vdd} 51u 0)

* INPUTS
* pd low, so pdn follows VDDL behind 5 kOhm, and r low
bpdn pdn_drive 0 v=v(vddl)
rpd pd 0 5k
rpdn pdn_drive pdn 5k
rr r 0 5k

* CLAMP AND LOADS
xdut vddl pd pdn r clamp clamp_n vddh 0 wooshift_clamp
cclamp_vss clamp 0 10f
cclamp_vddh clamp vddh 10f
cclamp_n_vss clamp_n 0 10f
cclamp_n_vddh clamp_n vddh 10f

* FIGURES
* The peak VDDH current is the present inverter's crowbar current inside the sense band.
.meas tran set_vddl_v find v(vddl) when v(clamp)='vddh/2' rise=1
.meas tran ivddh_min min i(vh) from=1u to=53u
.meas tran ivddh_peak_ua param='-ivddh_min*1e6'

.control
set num_threads=1
save v(vddl) v(clamp) i(vh)
tran 2n 53u
quit
.endc
.end
