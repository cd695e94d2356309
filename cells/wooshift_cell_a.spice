.subckt wooshift_cell_a a an ob obb clamp clamp_n oa oab vddhc vss

* INPUT PULL-DOWNS
* gated at VDDL, so sized for 1.5 V at ss -40 C; no pull-up fights them
Xpd_oab oab a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd_oa oa an vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SERIES SWITCHES
* Opened by cell B before this side is pulled down. They sit at the supply, so the
* mid node follows its own output down through the cross-coupled device. With the
* switch next to the output, a mid node cut off at VDDH was kicked 0.25 V above it.
Xsw_oa mid_oa ob vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsw_oab mid_oab obb vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CROSS-COUPLED PULL-UPS
Xpu_oa oa oab mid_oa vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpu_oab oab oa mid_oab vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CHARGE DUMMIES
* source and drain on the node, gated by the opposite input, so the pull-down's overlap kick is cancelled
* 4.8 um, because at ff 125 C an falls before oab has turned the pull-up on, and 1.2 um
* left the released node 0.1 V below vss
Xdm_oa oa a oa vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xdm_oab oab an oab vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18

* SWITCH KICK CANCELLATION
* The dummy channel forms just after the switch opens and takes back its injected charge.
* 0.42 um left oa 30 to 40 mV below VDDH on the extracted cell, with 2 um t_d limiters in the front end.
Xiob_p obi ob vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xiob_n obi ob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xiobb_p obbi obb vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xiobb_n obbi obb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_oa oa obi oa vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_oab oab obbi oab vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP FORCING
* oab is forced through pu_oab, so only once oa has fallen. The clamp's clamp_n edge
* comes well before its clamp edge, and forcing oab directly lifted the floating oa
* 0.5 V above VDDH through pu_oa's gate when VDDL collapsed.
Xf_oa oa clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xf_oab mid_oab clamp_n vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
