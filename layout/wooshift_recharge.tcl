set cell wooshift_recharge
set out build/layout

source layout/common.tcl

# LOCAL HELPERS
# Generated cells are symmetric about their origin, so a device is placed by its center.
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [u [expr {$x - ($x2 - $x1) / 400.0}]] [u [expr {$y - ($y2 - $y1) / 400.0}]]
}

proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc wire {layer half x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via3 {x y} {
    box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Tap ring from the kit's helpers, the box given by the contact centerlines
proc tap_ring {kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::${kind}_draw
}

proc tap_strap {x1 x2 y} {
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# DEVICES
# Every device is one generated cell without its own ring. Cells of one row share
# their end strips, so the diffusion of a series stack runs through without a break.
load $cell
box 0 0 0 0
set index 0
foreach {name type w l nf} {
    node_oa   pfet 0.42 0.5  3
    stack_oa  pfet 0.42 1    8
    stack_oab pfet 0.42 1    8
    node_oab  pfet 0.42 0.5  3
    rh_p      pfet 0.42 0.5  1
    limit     pfet 0.42 8    2
    rhn_p     pfet 0.42 0.5  1
    en_c      pfet 0.42 0.5  1
    pull      nfet 0.42 0.5  2
    keep      nfet 1    0.5  2
} {
    # instances of one generated cell can't share a spot, so stage them apart
    box position [u [expr {$index * 30}]] 0
    incr index
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf $nf guard 0
}
foreach name {cap_rh cap_rhn} {
    box position [u [expr {$index * 30}]] 0
    incr index
    # the generator's 2 um floor is a default, not a rule (capm.1 allows 1 um)
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 1.5 l 1.5 wmin 1.5 lmin 1.5
}

# PLACEMENT
# Row A (y = 2.5), strips from the left:
#   oa | sel_oa | e4 | dk_oa | e4 | en_oa | e3 | eight weak devices | e2 | eight weak devices | f3 | ...
# and the mirror image to oab. Row B (y = 0), the enable and the r shifter's mirrored halves:
#   vddh | en_c | e2    rhn | rh_p | rh_s | rh_l | vddh | rhn_l | rhn_s | rhn_p | rh
# The n-channel pair sits in its own ring on the right, the MIM plates over the right half.
set pitch_stack 1.29                    ;# l + 0.29 um between strip centers
set pitch_short 0.79
set y_a 2.5
set y_b 0
set x_e3 [expr {8 * $pitch_stack}]
set x_node [expr {$x_e3 + 1.5 * $pitch_short}]
set x_oa [expr {-($x_e3 + 3 * $pitch_short)}]
set x_oab [expr {-$x_oa}]
set x_rhn -9.08
set x_rh 9.08
set x_en_c -12.3
place node_oa [expr {-$x_node}] $y_a
place stack_oa [expr {-$x_e3 / 2}] $y_a
place stack_oab [expr {$x_e3 / 2}] $y_a
place node_oab $x_node $y_a
place rh_p [expr {$x_rhn + $pitch_short / 2}] $y_b
place limit 0 $y_b
place rhn_p [expr {$x_rh - $pitch_short / 2}] $y_b
place en_c $x_en_c $y_b

# n-channel pair: pull (0.42 um) above keep (1 um), strips rhn | vss | rh in both
set x_n 16.56
set x_n_rhn [expr {$x_n - $pitch_short}]
set x_n_rh [expr {$x_n + $pitch_short}]
set y_keep 0
set y_pull 1.89
place pull $x_n $y_pull
place keep $x_n $y_keep

# MIM capacitors over the right half, plates abutting. Other metal3 must stay 1.2 um
# from a plate (capm.2b) and 1.34 um from a capm (capm.11).
set y_cap 1.5
set x_cap_rhn 3.11
set x_cap_rh [expr {$x_cap_rhn + 3.36}]
place cap_rhn $x_cap_rhn $y_cap
place cap_rh $x_cap_rh $y_cap

# WELL AND RINGS
set ring_n [list [expr {$x_en_c - 0.395 - 0.67}] -1.235 [expr {$x_oab + 0.67}] [expr {$y_a + 1.235}]]
set ring_p {15.1 -1.465 18.02 3.065}
lassign $ring_n n_left n_bottom n_right n_top
lassign $ring_p p_left p_bottom p_right p_top
tap_ring mvnwell {*}$ring_n
tap_ring mvsubconn_guard {*}$ring_p
tap_strap [expr {$n_left + 0.45}] [expr {$n_right - 0.45}] $n_bottom
tap_strap [expr {$p_left + 0.25}] [expr {$p_right - 0.25}] $p_bottom
tap_strap [expr {$p_left + 0.25}] [expr {$p_right - 0.25}] $p_top
box values [u [expr {$p_left - 0.085}]] [u [expr {$p_bottom + 0.25}]] [u [expr {$p_left + 0.085}]] [u [expr {$p_top - 0.25}]]
sky130::mcon_draw
rect metal1 [expr {$p_left - 0.115}] [expr {$p_bottom - 0.115}] [expr {$p_left + 0.4}] [expr {$p_top + 0.115}]

# en_c's vddh strip is the outer one, tied to the ring on li
rect li [expr {$n_left}] [expr {$y_b - 0.085}] [expr {$x_en_c - 0.395}] [expr {$y_b + 0.085}]

# WEAK STACK GATES TO VSS
# The bottom pads of each stack are joined, and two metal1 spines run from the
# limiter pads through row A to the vss rail above the well.
set y_pad_p 0.53                        ;# pfet gate pads, w/2 + 0.32
foreach sign {-1 1} {
    set x_center [expr {$sign * $x_e3 / 2}]
    rect metal1 [expr {$x_center - 4 * $pitch_stack + 0.165}] [expr {$y_a - $y_pad_p - 0.115}] \
        [expr {$x_center + 4 * $pitch_stack - 0.165}] [expr {$y_a - $y_pad_p + 0.115}]
}
set y_vss 4.5
set x_spine [expr {3.5 * $pitch_stack}]
foreach sign {-1 1} {
    wire metal1 0.115 [expr {$sign * $x_spine}] [expr {$y_b - $y_pad_p}] [expr {$sign * $x_spine}] $y_vss
}
rect metal1 [expr {-$x_spine - 0.115}] [expr {$y_vss - 0.15}] [expr {$p_left + 0.3}] [expr {$y_vss + 0.15}]
rect metal1 [expr {$p_left - 0.1}] $p_top [expr {$p_left + 0.3}] $y_vss

# NODE ENDS
# Both dummy strips of each side are joined across the dummy's channel
foreach sign {-1 1} {
    rect metal1 [expr {$sign * ($x_node - 0.395)}] [expr {$y_a - 0.115}] \
        [expr {$sign * ($x_node + 0.395)}] [expr {$y_a + 0.115}]
}

# sel_oa is gated by oab and sel_oab by oa, each from the far end of row A
set x_west -14.2
set y_oa [expr {$y_a - 0.95}]
set x_sel [expr {$x_oab - $pitch_short / 2}]
via1 [expr {-$x_sel}] [expr {$y_a + $y_pad_p}] x
wire metal2 0.15 [expr {-$x_sel}] [expr {$y_a + $y_pad_p}] $x_oab [expr {$y_a + $y_pad_p}]
wire metal2 0.15 $x_oab [expr {$y_a + $y_pad_p}] $x_oab $y_a
via1 $x_oab $y_a
via1 $x_sel [expr {$y_a - $y_pad_p}] x
wire metal2 0.15 $x_sel [expr {$y_a - $y_pad_p}] $x_sel $y_oa
wire metal2 0.15 $x_sel $y_oa $x_west $y_oa
wire metal2 0.15 $x_oa $y_oa $x_oa $y_a
via1 $x_oa $y_a

# A vss shield on metal2 runs between the oa and rh tracks. Without it the two ran
# side by side across the block, 2.6 fF, and rh's fall at the end of a pulse
# pulled the floating oa 0.25 V down (ss, 125 C).
set y_shield 1.08
wire metal2 0.1 [expr {$x_oa + 0.2}] $y_shield [expr {$x_sel - 0.2}] $y_shield
foreach sign {-1 1} { via1 [expr {$sign * $x_spine}] $y_shield }

# pulse switch (rhn) and dummy (rh) gates drop on metal1 to the shifter's tracks
set y_rh [expr {$y_b + $y_pad_p}]
set y_rhn [expr {$y_b - $y_pad_p}]
set x_dk $x_node
set x_en [expr {$x_node - $pitch_short}]
foreach sign {-1 1} {
    wire metal1 0.07 [expr {$sign * $x_dk}] [expr {$y_a - $y_pad_p}] [expr {$sign * $x_dk}] $y_rh
    via1 [expr {$sign * $x_dk}] $y_rh x
    wire metal1 0.07 [expr {$sign * $x_en}] [expr {$y_a - $y_pad_p}] [expr {$sign * $x_en}] $y_rhn
    via1 [expr {$sign * $x_en}] $y_rhn x
}

# ENABLE
# e2 runs on metal3 from the middle of row A to en_c, and clamp leaves to the west
set x_e2_en [expr {$x_en_c + 0.395}]
set y_e2 1.08                          ;# over the shield
stack12 0 $y_a
stack12 $x_e2_en $y_b
wire metal3 0.17 0 $y_a 0 $y_e2
wire metal3 0.17 0 $y_e2 $x_e2_en $y_e2
wire metal3 0.17 $x_e2_en $y_e2 $x_e2_en $y_b
via1 $x_en_c $y_rhn x
wire metal2 0.15 $x_en_c $y_rhn $x_west $y_rhn

# R SHIFTER
# rh crosses above row B, rhn below it
set x_hook_in 14.2
via1 [expr {$x_rhn + $pitch_short / 2}] $y_rh x
wire metal2 0.15 [expr {-$x_dk}] $y_rh $x_hook_in $y_rh
wire metal2 0.15 $x_rh $y_rh $x_rh $y_b
via1 $x_rh $y_b
via1 [expr {$x_rh - $pitch_short / 2}] $y_rhn x
wire metal2 0.15 [expr {-$x_en}] $y_rhn $x_n_rhn $y_rhn
wire metal2 0.15 $x_rhn $y_rhn $x_rhn $y_b
via1 $x_rhn $y_b

# rh hooks round the top of the n-channel ring and enters its strip from the right
set y_hook 3.45
set x_hook_out [expr {$x_n_rh + 0.6}]
wire metal2 0.15 $x_hook_in $y_rh $x_hook_in $y_hook
wire metal2 0.15 $x_hook_in $y_hook $x_hook_out $y_hook
wire metal2 0.15 $x_hook_out $y_hook $x_hook_out $y_pull
wire metal2 0.15 $x_hook_out $y_pull $x_n_rh $y_pull

# N-CHANNEL PAIR
# rhn and rh strips joined on metal2, the vss strips on metal3 down to the ring
foreach y [list $y_pull $y_keep] {
    via1 $x_n_rhn $y
    via1 $x_n_rh $y
    stack12 $x_n $y
}
set y_pad_keep [expr {$y_keep - 0.775}]
wire metal2 0.15 $x_n_rhn $y_pull $x_n_rhn $y_pad_keep
wire metal2 0.15 $x_n_rh $y_pull $x_n_rh $y_keep
stack12 $p_left $p_bottom
wire metal3 0.17 $x_n $y_pull $x_n $p_bottom
wire metal3 0.17 $x_n $p_bottom $p_left $p_bottom

# keep gates: the rh one loops round the right on metal1, the rhn one runs on metal2
set x_keep_rh [expr {$x_n - $pitch_short / 2}]
set x_keep_rhn [expr {$x_n + $pitch_short / 2}]
set x_loop_rh [expr {$x_n_rh + 0.45}]
set y_loop_rh -1.12
wire metal1 0.07 $x_keep_rh $y_pad_keep $x_keep_rh $y_loop_rh
wire metal1 0.07 $x_keep_rh $y_loop_rh $x_loop_rh $y_loop_rh
wire metal1 0.07 $x_loop_rh $y_loop_rh $x_loop_rh $y_keep
wire metal1 0.07 $x_loop_rh $y_keep $x_n_rh $y_keep
via1 $x_keep_rhn $y_pad_keep x
wire metal2 0.15 $x_keep_rhn $y_pad_keep $x_n_rhn $y_pad_keep

# pull gates r and rn, lifted clear of the vss via before going up on metal3
set y_pad_pull [expr {$y_pull + 0.485}]
set y_in [expr {$y_pull + 0.75}]
set y_port_in 5.0
foreach x [list [expr {$x_n - $pitch_short / 2}] [expr {$x_n + $pitch_short / 2}]] {
    wire metal1 0.07 $x $y_pad_pull $x $y_in
    stack12 $x $y_in
    wire metal3 0.17 $x $y_in $x $y_port_in
}

# CAPACITORS
# Top plates reach their nets through metal4 below the plates and via stacks
# clear of them. The plates (vss) are tied to the right spine above row A.
proc cap_via {x y} {
    via3 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set x_top_rhn [expr {$x_cap_rhn - 0.73}]
set x_top_rh [expr {$x_cap_rh - 0.73}]
set x_via_rhn -0.8
set x_via_rh 9.6
set y_m4 0.1
wire metal4 0.15 $x_top_rhn $y_cap $x_top_rhn $y_m4
wire metal4 0.15 $x_top_rhn $y_m4 $x_via_rhn $y_m4
wire metal4 0.165 $x_via_rhn $y_m4 $x_via_rhn $y_rhn
cap_via $x_via_rhn $y_rhn
wire metal4 0.15 $x_top_rh $y_cap $x_top_rh $y_m4
wire metal4 0.15 $x_top_rh $y_m4 $x_via_rh $y_m4
wire metal4 0.165 $x_via_rh $y_m4 $x_via_rh $y_rh
cap_via $x_via_rh $y_rh
set y_plate_tie 3.5
stack12 $x_spine $y_plate_tie
rect metal3 [expr {$x_spine - 0.17}] [expr {$y_cap + 0.9}] [expr {$x_spine + 0.17}] [expr {$y_plate_tie + 0.17}]

# SUPPLIES
# the limiter's vddh strip reaches the ring strap on metal3
stack12 0 $y_b
wire metal3 0.17 0 $y_b 0 $n_bottom
stack12 0 $n_bottom

# PORTS
label_port r metal3 [expr {$x_n - $pitch_short / 2}] [expr {$y_port_in - 0.1}] 1
label_port rn metal3 [expr {$x_n + $pitch_short / 2}] [expr {$y_port_in - 0.1}] 2
label_port clamp metal2 [expr {$x_west + 0.2}] $y_rhn 3
label_port oa metal2 [expr {$x_west + 0.2}] $y_oa 4
label_port oab metal2 $x_oab [expr {$y_a + $y_pad_p}] 5
label_port vddh metal2 0 $n_bottom 6
label_port vss metal1 0 $y_vss 7

# OUTPUT
file mkdir $out
select top cell
gds write $out/$cell.gds
quit -noprompt
