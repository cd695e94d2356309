.subckt wooshift_recharge r rn clamp oa oab vddh vss

* R SHIFTER
* short switching pull-ups behind long always-on limiters: a long switching device draws its
* channel charge out of the low output as it turns on and kicked it 0.5 V below vss
Xrh_n rhn r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_n rh rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrh_l rh_s vss vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrh_p rhn rh rh_s vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_l rhn_s vss vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_p rh rhn rhn_s vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* each output is held low until the other has fallen, so the falling side's edge never
* lands on a released output (without them rh went 0.18 V below vss at ff, 125 C)
Xrh_k rh rhn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrhn_k rhn rh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 15 fF each, to slow the edges that kick the released output. The end of a pulse lifts the
* node by the switch's channel charge less what leaves through the stack while rhn rises. 5 fF sufficed
* while rh and rhn carried 10 fF of wiring; on the compact block oa settled 67 mV above VDDH (ff, 125 C).
Xrh_c rh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=2.5
Xrhn_c rhn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=2.5

* ENABLE
* The stacks hang from vddh between pulses and are cut off at the node end, so they stay charged and take
* nothing from a node that cell B has just left floating. With the enable at vddh and the select at the
* top, the stack of the falling side drained into it and oa settled 0.3 V below VDDH after every edge.
Xen_c e2 clamp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PULSE SWITCHES AND SIDE SELECT
* the cell's own low node picks the side that should be high, so no shifter for a is needed
Xen_oa e4 rhn e3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsel_oa oa oab e4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xen_oab f4 rhn f3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsel_oab oab oa f4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Dummies on the switch outputs, driven by rh, which falls just before rhn rises. The switch's channel
* charge at the end of a pulse lifted the node 60 mV above VDDH. The same size cancels it, because the
* stack side of the switch takes none of it.
Xdk_oa e4 rh e4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdk_oab f4 rh f4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WEAK PULL-UPS
* eight 0.42/1 um devices in series, at most a fifth of the cell pull-down at every corner.
* One 0.42/8 um device spiked its source node to -12 V in the kit's charge model on fast oa edges.
Xoa_w1 oa_1 vss e2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w2 oa_2 vss oa_1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w3 oa_3 vss oa_2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w4 oa_4 vss oa_3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w5 oa_5 vss oa_4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w6 oa_6 vss oa_5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w7 oa_7 vss oa_6 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w8 e3 vss oa_7 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w1 oab_1 vss e2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w2 oab_2 vss oab_1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w3 oab_3 vss oab_2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w4 oab_4 vss oab_3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w5 oab_5 vss oab_4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w6 oab_6 vss oab_5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w7 oab_7 vss oab_6 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w8 f3 vss oab_7 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
