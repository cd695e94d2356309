.subckt wooshift_recharge a an r rn clamp oa oab vddh vss

* A SHIFTER
* conventional latch, three 1 um pull-ups in series so a 1.5 V pull-down wins at ss -40 C.
* A single 4 um pull-up kicked its drain 0.7 V below vss on fast gate edges in the kit's charge model.
Xah_n ahn a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xahn_n ah an vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xah_p1 ah_p1 ah vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xah_p2 ah_p2 ah ah_p1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xah_p3 ahn ah ah_p2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xahn_p1 ahn_p1 ahn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xahn_p2 ahn_p2 ahn ahn_p1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xahn_p3 ah ahn ahn_p2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* R SHIFTER
Xrh_n rhn r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrhn_n rh rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrh_p1 rh_p1 rh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrh_p2 rh_p2 rh rh_p1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrh_p3 rhn rh rh_p2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_p1 rhn_p1 rhn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_p2 rhn_p2 rhn rhn_p1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrhn_p3 rh rhn rhn_p2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OA PULL-UP
* enables next to vddh and the long weak device next to oa, so no enable charge lands on the floating node
Xoa_r e1 rhn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_a e2 ahn e1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_c e3 clamp e2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* eight 1 um devices in series, at most a fifth of the cell pull-down at every corner.
* One 8 um device gave its source node -12 V spikes in the kit's charge model on fast oa edges.
Xoa_w1 oa_1 vss e3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w2 oa_2 vss oa_1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w3 oa_3 vss oa_2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w4 oa_4 vss oa_3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w5 oa_5 vss oa_4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w6 oa_6 vss oa_5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w7 oa_7 vss oa_6 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoa_w8 oa vss oa_7 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OAB PULL-UP
Xoab_r f1 rhn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_a f2 ah f1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_c f3 clamp f2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w1 oab_1 vss f3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w2 oab_2 vss oab_1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w3 oab_3 vss oab_2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w4 oab_4 vss oab_3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w5 oab_5 vss oab_4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w6 oab_6 vss oab_5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w7 oab_7 vss oab_6 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoab_w8 oab vss oab_7 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
