wooshift_clamp VDDL sense threshold, DC sweep of VDDL with the inputs low
.include ../../cells/wooshift_clamp.spice
.options method=gear
.param vdd=1.8 vddh=5.0

* SUPPLIES AND INPUTS
* The inputs follow VDDL in the other decks, and are low here.
vh vddh 0 {vddh}
vl vddl 0 0
rpd pd 0 5k
rpdn pdn 0 5k
rr r 0 5k

* CLAMP AND LOADS
xdut vddl pd pdn r clamp clamp_n vddh 0 wooshift_clamp
cclamp_vss clamp 0 10f
cclamp_vddh clamp vddh 10f
cclamp_n_vss clamp_n 0 10f
cclamp_n_vddh clamp_n vddh 10f

* FIGURES
* sense falls as VDDL rises. The band runs from sense at VDDH - 0.5 V to sense at 1 V.
.meas dc threshold_v find v(vddl) when v(xdut.sense)='vddh/2' fall=1
.meas dc band_low_v find v(vddl) when v(xdut.sense)='vddh-0.5' fall=1
.meas dc band_high_v find v(vddl) when v(xdut.sense)=1 fall=1
.meas dc sense_1v5_v find v(xdut.sense) at=1.5
.meas dc sense_1v2_v find v(xdut.sense) at=1.2
.meas dc sense_vdd_v find v(xdut.sense) at={vdd}
.meas dc margin_vdd_v param='vdd-threshold_v'
.meas dc margin_1v5_v param='1.5-threshold_v'
.meas dc margin_1v2_v param='1.2-threshold_v'

.control
set num_threads=1
save v(vddl) v(xdut.sense)
dc vl 0 2 1m
quit
.endc
.end
