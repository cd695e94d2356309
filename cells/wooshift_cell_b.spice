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

* MID NODE CAPACITORS
* Each mid node floats once its switch and pull-up are both off, and follows the switch gate up
* through its overlap as the gate rises past the turn-off point. Sharing one strip between the
* switch and the pull-up left about 1 fF on it, and mid_ob settled 91 mV above VDDH (ff, 125 C).
Xmid_ob_c mid_ob vddhc sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xmid_obb_c mid_obb vddhc sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* SWITCH KICK CANCELLATION
* ob and obb float from cell A's edge until b arrives, so they get the same dummies as cell A
Xioa_p oai oa vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioa_n oai oa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioab_p oabi oab vddhc vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xioab_n oabi oab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_obb obb oai obb vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_ob ob oabi ob vddhc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT KEEPERS
* A VDDL collapse takes the low one of b and bn below vss before the clamp sets (0.115 V
* on b at ff 125 C), with obb or ob at VDDH above its pull-down. Each input is held at vss
* while the cell's own state says it is low: b while obb is high and oa low (oai high),
* bn while ob is high and oab low (oabi high). Cell A switches first and cell B last, so
* the inverter-gated device has always turned off before the input is driven high, and
* the output-gated one comes on only after the driver has taken the input low: a keeper
* never fights the front end. The inverter-gated device sits next to vss: at the clamp's
* set oabi falls in about 1 ns, and as the upper device its channel charge and its gate
* wiring took bn 0.13 V below vss.
Xkb_2 b obb kb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: a dip is driven by about 0.1 uA
Xkb_1 kb oai vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbn_2 bn ob kbn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbn_1 kbn oabi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
