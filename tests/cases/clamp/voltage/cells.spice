* The cells of bench clamp_reset
.subckt wooshift_clamp vddl pd pdn r clamp clamp_n vddh vss
xtop clamp pd inner vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbottom inner r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends wooshift_clamp
.subckt nokit_probe a b vss
xprobe a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends nokit_probe
