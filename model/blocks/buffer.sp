wooshift model block run, output buffer driven with cell A's edges
.include header.spice
.include cells.spice
.include point.spice

* SUPPLIES
vh vddh 0 {vh_run}

* STIMULUS
* oa edges as cell A gives them (10 to 90% times from the core run), then the clamp
* taking out low while oa is high
voa oa_src 0 pwl(0 0 20n 0 {20n+oa_rise_ramp} {vh_run} 60n {vh_run} {60n+oa_fall_ramp} 0 100n 0 {100n+oa_rise_ramp} {vh_run})
roa oa_src oa 1
vclamp_n clamp_n_src 0 pwl(0 {vh_run} 140n {vh_run} {140n+clamp_ramp} 0)
rclamp_n clamp_n_src clamp_n 1k

Xbuffer oa clamp_n out vddh 0 wooshift_buffer
Cw_out out 0 10f
cl out 0 {cload}

* SWITCHING THRESHOLD
* a second copy on its own supply, swept slowly at its input
vht vddht 0 {vh_run}
vtrip oat 0 0
Xtrip oat vddht outt vddht 0 wooshift_buffer

.control
save oa clamp_n out vh#branch oat outt
tran 0.1n 180n
meas tran buf_rise trig v(oa) val=$&vh_half td=15n rise=1 targ v(out) val=$&vh_half td=15n rise=1
meas tran buf_fall trig v(oa) val=$&vh_half td=55n fall=1 targ v(out) val=$&vh_half td=55n fall=1
meas tran buf_clamp trig v(clamp_n) val=$&vh_half td=135n fall=1 targ v(out) val=$&vh_half td=135n fall=1
let i_vddh = -vh#branch
meas tran q_cycle integ i_vddh from=15n to=95n
dc vtrip 0 $&vh_run 0.01
meas dc trip find v(oat) when v(outt)=$&vh_half
.endc
.end
