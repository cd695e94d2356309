* reset at tt, 1.8 V, 27 C
.include cells.spice
.param vdd=1.8 vddh=5.0
vh vddh 0 {vddh}
x1 vddl pd_1 pdn r_1 clamp_1 clamp_n vddh 0 wooshift_clamp
x2 vddl pd_2 pdn r_2 clamp_2 clamp_n vddh 0 wooshift_clamp
xother clamp_1 probe 0 nokit_probe
cload clamp_1 0 10f
.control
tran 0.1n 10n
write reset.raw
.endc
