.subckt wooshift in pd rch out vddl vddh vddhc vss

Xdelay in pd rch clamp a an b bn r rn pdn pds vddl vss wooshift_delay
Xcell_a a an ob obb clamp clamp_n oa oab vddhc vss wooshift_cell_a
Xcell_b b bn oa oab ob obb vddhc vss wooshift_cell_b
Xrecharge r rn clamp oa oab vddh vss wooshift_recharge
Xbuffer oa clamp_n out vddh vss wooshift_buffer
Xclamp vddl pds pdn r clamp clamp_n vddh vss wooshift_clamp

* ESTIMATED WIRE LOADS
* about 0.1 fF for each um of route, for the lengths expected in the cell placement
Cw_a a vss 3f
Cw_an an vss 3f
Cw_b b vss 3f
Cw_bn bn vss 3f
Cw_r r vss 3f
Cw_rn rn vss 3f
Cw_pdn pdn vss 2f
Cw_pds pds vss 2f
Cw_oa oa vss 4f
Cw_oab oab vss 4f
Cw_ob ob vss 4f
Cw_obb obb vss 4f
Cw_clamp clamp vss 5f
Cw_clamp_n clamp_n vss 5f
Cw_out out vss 10f

.ends
