.subckt wooshift_clamp vddl pd pdn r clamp clamp_n vddh vss

* VDDL SENSE
* The pull-up gates sit on vss. On vddl they drew less while VDDL was present, but
* a VDDL ramp coupled through their channels and lifted sense 0.14 V above VDDH
* before the sense nfet turned on.
Xpullup1 pullup1 vss vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 24 x 5 um, 0.73 uA at fast hot
Xpullup2 pullup2 vss pullup1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 um, as 20 um ones pull their own nodes below 0 V on a ramp
Xpullup3 pullup3 vss pullup2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup4 pullup4 vss pullup3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup5 pullup5 vss pullup4 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup6 pullup6 vss pullup5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup7 pullup7 vss pullup6 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup8 pullup8 vss pullup7 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup9 pullup9 vss pullup8 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup10 pullup10 vss pullup9 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup11 pullup11 vss pullup10 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup12 pullup12 vss pullup11 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup13 pullup13 vss pullup12 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup14 pullup14 vss pullup13 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup15 pullup15 vss pullup14 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup16 pullup16 vss pullup15 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup17 pullup17 vss pullup16 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup18 pullup18 vss pullup17 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup19 pullup19 vss pullup18 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup20 pullup20 vss pullup19 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup21 pullup21 vss pullup20 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup22 pullup22 vss pullup21 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup23 pullup23 vss pullup22 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xpullup24 sense vss pullup23 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
Xshield sense vddh sense_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while sense is high, so the gate overlap of Xsense cannot lift it
Xsense sense_low vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the VDDL threshold together with Xshield
Xsensecap vddh sense sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds sense high on a VDDH ramp, and swamps the clamp_n edge

Xpresentp present sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, holds present against kicks from clamp
Xpresentn present sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low trip, blocks reset early

* LATCH
* Short latch pfets behind long limiters keep the gate charge small. Long latch
* pfets coupled clamp and clamp_n enough to drive them 50 mV outside the rails.
Xlimit1 supply1 vss vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, pd must overpower it at 1.5 V
Xlatchp1 clamp_n clamp supply1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, little gate charge
Xlatchn1 clamp_n clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xlimit2 supply2 vss vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, reset must overpower it
Xlatchp2 clamp clamp_n supply2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, little gate charge
Xlatchn2 clamp clamp_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, holds clamp at 0 V through r edges
Xbiasset clamp vddh sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ tips the latch to set on a VDDH ramp
Xbiasclear clamp_n vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ holds clamp_n near 0 V on a VDDH ramp, and is the largest load on the set

* SET
* A falling VDDH pulls sense below vss through sensecap while clamp_n, held by
* biasclear, still sits near VDDH. Xsetshield stands between them.
Xsetsense set_mid sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate swings to VDDH
Xsetshield clamp_n vddh set_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps clamp_n off the gate of Xsetsense
Xsetpd clamp_n pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so out is low within PD + 6 ns at ss -40 C even when the cells are mid-edge

* RESET
* The present device sits next to clamp so that reset_mid stays a threshold below
* it. With r or pdn on top, edge kicks pushed that node below 0 V and the top
* device saw more than VDDH.
Xresetpresent clamp present reset_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate swings to VDDH, wide enough not to limit the stack
Xresetcap reset_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ swamps r edge charge while present is off
Xresetr reset_mid r reset_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so a 1.2 V wake pulse still beats limit2
Xresetpdn reset_low pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so a 1.2 V wake pulse still beats limit2

.ends wooshift_clamp
