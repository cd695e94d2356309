.subckt wooshift_cell_b b bn oa oab ob obb vddhc vss

* INPUT PULL-DOWNS
Xpd_obb obb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpd_ob ob bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SERIES SWITCHES
* driven by cell A, which has already switched when b arrives; at the supply side as in cell A
Xsw_ob mid_ob oab vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_obb mid_obb oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS-COUPLED PULL-UPS
Xpu_ob ob obb mid_ob vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpu_obb obb ob mid_obb vddhc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH KICK CANCELLATION
* ob and obb float from cell A's edge until b arrives, so they get the same dummies as cell A
Xioa_p oai oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioa_n oai oa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioab_p oabi oab vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioab_n oabi oab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_obb obb oai obb vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_ob ob oabi ob vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
