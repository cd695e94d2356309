.subckt wooshift_delay in pd rch clamp a an b bn r rn pdn pds vddl vss

* CONTROL INPUTS
Xpdn_p pdn pd vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpdn_n pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrx_p rx rch vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrx_n rx rch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xry_p ry rx vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xry_n ry rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP SET DRIVER
* Fast rise, slow fall. A fast fall left the set device's channel charge on clamp_n
* and took it 32 mV below vss at ff 125 C, so the fall is stretched over about 2 ns
* by two series devices below the switch with their gates on vddl. They hold pds1 and
* pds2 at vss while pdn falls, where a stack of three pdn-gated devices had left pds1
* isolated and its channel charge took it 0.3 V below vss.
Xpds_p pds pdn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpds_n pds pdn pds1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short, for little channel charge
Xpds_r1 pds1 vddl pds2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.67 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ with r2, the 1.5 um of the old stack
Xpds_r2 pds2 vddl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.67 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpds_c pds vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* R DRIVERS
* 0.5 um pull-downs make the falling one of r and rn lag a little behind the rising one, so
* the shifter output it releases is already being pulled up. Longer ones put their own channel
* charge on r and took it 0.4 V below vss.
Xr_p r rx vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xr_n r rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrn_p rn ry vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrn_n rn ry vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP LEVEL-DOWN
* 5 V gate, VDDL source: holdn is low while the clamp is set.
* holdn crosses the block beside the signal tracks and was lifted to 2.12 V at ff 125 C by
* their edges, so it has three pull-ups and two MOS capacitors to vddl.
Xhold_p1 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p2 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_p3 holdn clamp vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xhold_n holdn clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_c1 vddl holdn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=1.4 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ accumulated while holdn is high
Xhold_c2 vddl holdn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=1.4 ad=0.487 as=0.487 pd=3.94 ps=3.94

* CELL INPUT HOLDERS
* 5 V gates on the clamp, so a and b stay at vss while the clamp is set, VDDL or not.
* When VDDL collapsed, a floated and cell A's forcing coupled it to -0.58 V through the
* oa charge dummy. an and bn are high while the clamp is set, so they get none.
Xh_a a clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xh_b b clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT GATE
* ingn is low when in is high, pd is low and the clamp is released
Xg_pa ingn in vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg_pb ingn pdn vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg_pc ingn holdn vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xg_na ingn in g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg_nb g1 pdn g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xg_nc g2 holdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* In power-down g1 is held about a threshold below VDDL, because pdn's falling edge took the
* isolated g1 0.13 V below vss. A pfet to vddl instead lifted g1 above VDDL as pd fell.
Xg_nd vddl pd g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HANDSHAKE
* C-element of ingn and the delayed b: q takes a new input only once cell B has followed the last one,
* so a pulse shorter than t_d is stretched instead of leaving the cells split.
* It is a static majority gate with q fed back at full strength, because a weak keeper let a runt on ingn
* hold q near mid-rail for several ns.
Xc_na1 q ingn c1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc_nb1 c1n bdone vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc_nq q qn c2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc_na2 c2n ingn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc_nb2 c2n bdone vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xc_pa1 c1p ingn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc_pb1 q bdone c1p vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc_pq q qn c2p vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc_pa2 c2p ingn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xc_pb2 c2p bdone vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xqn_p qn q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqn_n qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CELL A DRIVERS
* fast rise for the active edge, slow fall so that the node a falling input releases is
* already pulled the other way before the pull-down's overlap kick
Xa_p a qn vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xa_n a qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as an_n: with 1.7 fF of wiring a fell to -0.105 V as oa fell through dm_oa's overlap
Xan_p an q vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xan_n an q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds an as cell A's oab falls through its dummy's overlap

* T_D CHAIN
* each edge passes one stage whose fall is limited by a 5 V nfet at VDDL, so t_d slows with cell A at low VDDL and cold.
* The limiters are 1 um long. At 2 um the 60 MHz burst at VDDL 1.2 V lost 68 samples at tt.
Xs1_p s1 qn vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs1_n s1 qn t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs1_t t1 vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs1_c vss s1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xs2_p s2 s1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs2_t s2 vddl t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ above the switch, whose channel charge took t2 below vss
Xs2_n t2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs2_c vss s2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xs3_p s3 s2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs3_n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CELL B DRIVERS
* skewed as the cell A drivers
Xbn_p bn s3 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xbn_n bn s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 um, so the compact wiring's faster fall still comes after the other input's rise
Xb_p b s2 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xb_n b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HANDSHAKE RETURN
* Two inverters after b stand for cell B's own switching time. Their nfets are 0.5 um long and their
* pfets minimum length. With both at 1 and 0.5 um, the drawn front end's wiring stretched a 5 ns pulse
* past the 6 ns delay limit at ss, -40 C.
Xd1_p d1 b vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd1_n d1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd2_p bdone d1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds bdone against the C-element's edges
Xd2_n bdone d1 bds vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* While the clamp is set, holdn forces bdone high, so that with ingn also held high the
* C-element is driven to q low and a and b low. Left to itself, the C-element came up
* with q high on a VDDL ramp, drove a and b against their clamp-gated holders to 1.0 V,
* and their fall near VDDL 1.56 V lifted cell B's mid_ob 0.14 V above VDDH.
Xbd_h bdone holdn vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the input gate's holdn pull-up
Xbd_s bds holdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ wide, so d2_n's 0.5 um still sets the fall

.ends
