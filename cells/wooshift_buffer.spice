.subckt wooshift_buffer oa clamp_n out vddh vss

* GATED FIRST STAGE
* a NAND with clamp_n, so a set clamp forces out low
Xp1a x1 oa vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xp1b x1 clamp_n vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xn1a x1 oa n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b n1 clamp_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ties n1 to x1 while the clamp is set. Without it the clamp_n edge left n1 floating with oa
* low and pushed it 0.22 V below vss at ff, 125 C. n1b is off by then, so it opens no path to vss.
Xn1h x1 clamp_n n1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAPER
Xp2 x2 x1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 x2 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 x3 x2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xn3 x3 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* OUTPUT STAGE
* 1 pF in about 1 ns at 4.5 V
Xp4 out x3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xn4 out x3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends
