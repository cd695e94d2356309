source layout/common.tcl
source layout/devices.tcl
open_block wooshift_recharge

# FLOORPLAN
# Four p rows in one n-well, each series chain drawn as generated cells that share their
# end strips, so a chain's diffusion runs through without a break:
#   A1  oa  | sel_oa  e4 dk_oa  e4 en_oa  e3 | eight weak devices | e2 | en_c | vddh
#   A2  oab | sel_oab f4 dk_oab f4 en_oab f3 | eight weak devices | e2
#   B1  rhn | rh_p  rh_s  | rh_l  | vddh
#   B2  rh  | rhn_p rhn_s | rhn_l | vddh
# Each pair of rows is mirrored about the channel between them, where their gate
# contacts meet. The n-channel pair sits in its own ring left of the B rows, next to the
# rh and rhn ends, and the two MIM plates lie over the weak stacks.
set short 0.79                  ;# strip pitch at l = 0.5
set long 1.29                   ;# at l = 1
set limit 8.29                  ;# at l = 8

set x_oa 0
set x_e3 [expr {$x_oa + 3 * $short}]
set x_e2 [expr {$x_e3 + 8 * $long}]
set x_vddh [expr {$x_e2 + $short}]
set x_rh_s [expr {$x_vddh - $limit}]
set x_rhn [expr {$x_rh_s - $short}]

set y_a1 0                      ;# bottom edge of A1, gates below
set y_a2 -1.26                  ;# top edge of A2, gates above
set y_b1 -2.38                  ;# top edge of B1, gates below
set y_b2 -4.06                  ;# top edge of B2, gates above

# A ROWS
foreach {row y gates} [list a1 $y_a1 bottom a2 [expr {$y_a2 - 0.42}] top] {
    device node_$row pfet_g5v0d10v5 0.42 3 [expr {$x_oa + 1.5 * $short}] $y 0.5 $gates
    device stack_$row pfet_g5v0d10v5 0.42 8 [expr {($x_e3 + $x_e2) / 2}] $y 1 $gates
}
device en_c pfet_g5v0d10v5 0.42 1 [expr {$x_e2 + $short / 2}] $y_a1 0.5 bottom

# B ROWS
foreach {row y gates} [list b1 [expr {$y_b1 - 0.42}] bottom b2 [expr {$y_b2 - 0.42}] top] {
    device switch_$row pfet_g5v0d10v5 0.42 1 [expr {$x_rhn + $short / 2}] $y 0.5 $gates
    device limit_$row pfet_g5v0d10v5 0.42 1 [expr {$x_rh_s + $limit / 2}] $y 8 $gates
}

# N-CHANNEL PAIR
# strips rhn | vss | rh in both devices, keep above pull, gates facing out
set x_pair 1.8
set y_ring_top -2.6
device keep nfet_g5v0d10v5 1 2 $x_pair [expr {$y_ring_top - 0.525 - 0.44}] 0.5 top
device pull nfet_g5v0d10v5 0.42 2 $x_pair [expr {[field keep bottom] - 0.6}] 0.5 bottom
set margin 0.525
lassign [bounds {keep pull}] n_left n_bottom n_right n_top
set ring_n [list [expr {$n_left - $margin}] [expr {$n_bottom - $margin}] [expr {$n_right + $margin}] $y_ring_top]
guard nfet {*}$ring_n bottom
lassign $ring_n ring_left ring_bottom ring_right
box values [u [expr {$ring_left - 0.085}]] [u [expr {$ring_bottom + 0.3}]] [u [expr {$ring_left + 0.085}]] [u [expr {$y_ring_top - 0.3}]]
sky130::mcon_draw
rect metal1 [expr {$ring_left - 0.115}] [expr {$ring_bottom - 0.115}] [expr {$ring_left + 0.115}] [expr {$y_ring_top - 0.2}]

# N-WELL AND TAPS
# Tap strips above A1 and below B2 hold the well, which covers both A rows and the
# part of the B rows right of the n-channel ring.
proc ntap {x1 x2 y} {
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    paint mvnsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow c 0.065um
    paint mvnsd
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.16}] [expr {$x2 + 0.1}] [expr {$y + 0.16}]
}
set x_left [expr {[field node_a1 left] - 0.33}]
set x_right [expr {[field en_c right] + 0.33}]
set y_tap_top [expr {[field node_a1 top] + 0.5}]
set y_tap_bottom [expr {[field switch_b2 bottom] - 0.5}]
ntap [expr {$x_left + 0.5}] [expr {$x_right - 0.5}] $y_tap_top
ntap [expr {[field switch_b2 left] + 0.2}] [expr {$x_right - 0.5}] $y_tap_bottom
rect nwell $x_left [expr {[field node_a2 bottom] - 0.33}] $x_right [expr {$y_tap_top + 0.5}]
rect nwell [expr {[field switch_b1 left] - 0.33}] [expr {$y_tap_bottom - 0.5}] $x_right [expr {[field node_a2 bottom] - 0.33}]

set x_vddh_strap $x_vddh
rect metal2 [expr {$x_vddh_strap - 0.2}] $y_tap_bottom [expr {$x_vddh_strap + 0.2}] [expr {$y_tap_top + 0.45}]
foreach y [list $y_tap_top $y_tap_bottom [expr {$y_a1 + 0.21}] [expr {$y_b1 - 0.21}] [expr {$y_b2 - 0.21}]] {
    via1 $x_vddh_strap $y
}
set y_vddh [expr {$y_tap_top + 0.45}]
rect metal2 $x_left [expr {$y_vddh - 0.25}] $x_right [expr {$y_vddh + 0.25}]
rect metal1 [expr {$x_left + 0.4}] $y_tap_top [expr {$x_right - 0.4}] [expr {$y_vddh + 0.25}]
for {set x [expr {$x_left + 0.7}]} {$x < $x_right - 0.6} {set x [expr {$x + 0.6}]} { via1 $x $y_vddh x }

# CHANNEL A
# The weak stacks' gate contacts of both rows form one vss plate. The dummies' rh and the
# switches' rhn gates meet straight across the channel, and the side selects cross over
# to the other row's node strip outside the left end.
set y_pad_a1 [field node_a1 pad]
set y_pad_a2 [field node_a2 pad]
set plate_a [list [expr {[gate_x stack_a1 0] - 0.23}] [expr {$y_pad_a2 - 0.115}] \
    [expr {[gate_x stack_a1 7] + 0.23}] [expr {$y_pad_a1 + 0.115}]]
rect metal1 {*}$plate_a
foreach i {1 2} {
    set x [gate_x node_a1 $i]
    rect metal1 [expr {$x - 0.13}] $y_pad_a2 [expr {$x + 0.13}] $y_pad_a1
}
foreach row {a1 a2} y [list [expr {$y_a1 + 0.21}] [expr {$y_a2 - 0.21}]] {
    rect metal1 [strip_x node_$row 1] [expr {$y - 0.115}] [strip_x node_$row 2] [expr {$y + 0.115}]
}

set x_sel [gate_x node_a1 0]
set x_node [strip_x node_a1 0]
set x_oab_cross [expr {$x_node - 0.7}]
set x_oa_cross [expr {$x_node - 1.3}]
via1 $x_sel $y_pad_a1 x
m2 $x_sel $x_oab_cross $y_pad_a1
via2 $x_oab_cross $y_pad_a1
m3 $x_oab_cross $y_pad_a1 [expr {$y_a2 - 0.21}]
via2 $x_oab_cross [expr {$y_a2 - 0.21}]
m2 $x_oab_cross $x_node [expr {$y_a2 - 0.21}]
via1 $x_node [expr {$y_a2 - 0.21}]
via1 $x_sel $y_pad_a2 x
m2 $x_sel $x_oa_cross $y_pad_a2
m2 $x_oa_cross $x_oa_cross $y_pad_a2 [expr {$y_a1 + 0.21}]
m2 $x_oa_cross $x_node [expr {$y_a1 + 0.21}]
via1 $x_node [expr {$y_a1 + 0.21}]

# e2 joins both stacks on metal2, clear of en_c's gate contact
set x_e2_node [strip_x stack_a1 8]
via1 $x_e2_node [expr {$y_a1 + 0.21}]
via1 $x_e2_node [expr {$y_a2 - 0.21}]
m2 $x_e2_node $x_e2_node [expr {$y_a1 + 0.21}] [expr {$y_a2 - 0.21}]

# clamp leaves to the right on metal1
set x_clamp [expr {$x_right + 0.3}]
rect metal1 [gate_x en_c 0] [expr {$y_pad_a1 - 0.115}] $x_clamp [expr {$y_pad_a1 + 0.115}]
via1 $x_clamp $y_pad_a1 x

# SPINES
# rh and rhn run down on metal3 between the n-channel ring and the B rows.
set x_rh 3.4
set x_rhn 4.19
set y_rh_a [expr {$y_pad_a1 - 0.08}]
set y_rhn_a [expr {$y_pad_a2 + 0.08}]
via1 [gate_x node_a1 1] $y_rh_a x
m2 [gate_x node_a1 1] $x_rh $y_rh_a
via2 $x_rh $y_rh_a
via1 [gate_x node_a1 2] $y_rhn_a x
m2 [gate_x node_a1 2] $x_rhn $y_rhn_a
via2 $x_rhn $y_rhn_a

# CHANNEL B
set y_pad_b1 [field switch_b1 pad]
set y_pad_b2 [field switch_b2 pad]
set plate_b [list [expr {[field limit_b1 left] + 0.31}] [expr {$y_pad_b2 - 0.115}] \
    [expr {[field limit_b1 right] - 0.31}] [expr {$y_pad_b1 + 0.115}]]
rect metal1 {*}$plate_b
set x_switch [gate_x switch_b1 0]
set x_b_node [strip_x switch_b1 0]
via1 $x_switch $y_pad_b1 x
m2 $x_switch $x_rh $y_pad_b1
via2 $x_rh $y_pad_b1
via1 $x_switch $y_pad_b2 x
m2 $x_switch $x_rhn $y_pad_b2
via2 $x_rhn $y_pad_b2
via1 $x_b_node [expr {$y_b1 - 0.21}]
m2 $x_b_node $x_rhn [expr {$y_b1 - 0.21}]
via2 $x_rhn [expr {$y_b1 - 0.21}]
set y_rh_low [expr {$y_b2 - 0.21}]
via1 $x_b_node $y_rh_low
m2 $x_b_node $x_rh $y_rh_low
via2 $x_rh $y_rh_low

# N-CHANNEL PAIR
# rh joins the two right strips on metal1 and rhn the two left strips on metal2. The
# vss strips meet between the devices and run to the ring's left side.
set x_n_rhn [strip_x keep 0]
set x_n_vss [strip_x keep 1]
set x_n_rh [strip_x keep 2]
set y_mid [expr {([field keep bottom] + [field pull top]) / 2}]
rect metal1 [expr {$x_n_rh - 0.115}] [field pull bottom] [expr {$x_n_rh + 0.115}] [field keep top]
rect metal1 [expr {$x_n_vss - 0.115}] [field pull top] [expr {$x_n_vss + 0.115}] [field keep bottom]
rect metal1 $ring_left [expr {$y_mid - 0.115}] $x_n_vss [expr {$y_mid + 0.115}]
set y_rhn_n [expr {[field keep top] - 0.21}]
set y_pull_mid [expr {([field pull top] + [field pull bottom]) / 2}]
via1 $x_n_rhn $y_rhn_n
via1 $x_n_rhn $y_pull_mid
m2 $x_n_rhn $x_n_rhn $y_rhn_n $y_pull_mid
m2 $x_n_rhn $x_switch $y_pad_b2
rect metal2 [expr {$x_n_rhn - 0.2}] $y_rhn_n [expr {$x_n_rhn + 0.2}] $y_pad_b2
set y_rh_n [expr {[field keep bottom] + 0.25}]
via1 $x_n_rh $y_rh_n
m2 $x_n_rh $x_rh $y_rh_n
via2 $x_rh $y_rh_n

# keep gates: rh on the left contact, rhn on the right
set y_pad_keep [field keep pad]
set x_keep_rh [gate_x keep 0]
set x_keep_rhn [gate_x keep 1]
set y_rh_keep [expr {$y_pad_keep + 0.44}]
via1 $x_keep_rh $y_pad_keep x
m2 $x_keep_rh $x_keep_rh $y_pad_keep $y_rh_keep
m2 $x_keep_rh $x_rh $y_rh_keep
m2 $x_rh $x_rh $y_rh_keep $y_pad_b1
via1 $x_keep_rhn $y_pad_keep x
m2 $x_keep_rhn $x_keep_rhn $y_pad_keep $y_pad_b2
m3 $x_rh $y_rh_a $y_rh_low
m3 $x_rhn $y_rhn_a $y_pad_b2

# pull gates r and rn
set y_pad_pull [field pull pad]
foreach i {0 1} { via1 [gate_x pull $i] $y_pad_pull x }

# VSS
# Both plates and the capacitors' bottom plates reach the ring's lower strap on metal2.
set x_vss 11.0
set y_vss [expr {$ring_bottom - 0.25}]
via1 $x_vss [expr {([lindex $plate_a 1] + [lindex $plate_a 3]) / 2}]
via1 $x_vss [expr {([lindex $plate_b 1] + [lindex $plate_b 3]) / 2}]
rect metal2 [expr {$x_vss - 0.2}] $y_vss [expr {$x_vss + 0.2}] [expr {([lindex $plate_a 1] + [lindex $plate_a 3]) / 2}]
rect metal2 $ring_left [expr {$y_vss - 0.25}] [expr {$x_vss + 0.2}] [expr {$y_vss + 0.25}]
rect metal1 [expr {$ring_left - 0.115}] [expr {$ring_bottom - 0.115}] [expr {$ring_right + 0.115}] [expr {$y_vss - 0.25}]
for {set x [expr {$ring_left + 0.3}]} {$x < $ring_right - 0.2} {set x [expr {$x + 0.6}]} { via1 $x $y_vss x }

# CAPACITORS
# rhn's plate over the A rows and rh's over the B rows, each clear of the spines by 1.2 um
# of metal3. A top plate reaches its spine on metal4, and a bottom plate drops to the vss
# plate of its channel beside the capacitor.
proc cap_via {x y} {
    via3 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set x_cap 5.75
set cap_w 3
set cap_l 2.5
foreach {name y_cap x_spine y_spine y_plate} [list \
        cap_rhn -1.9 $x_rhn $y_rhn_a [expr {([lindex $plate_a 1] + [lindex $plate_a 3]) / 2}] \
        cap_rh [expr {-1.9 - 0.44 - $cap_l - 0.4}] $x_rh $y_rh_low [expr {([lindex $plate_b 1] + [lindex $plate_b 3]) / 2}]] {
    box position [u [expr {[dict size $dev] * 25}]] [u 60]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_w l $cap_l wmin 1 lmin 1
    select cell $name
    move to [u $x_cap] [u $y_cap]
    dict set dev $name {}
    cap_via $x_spine $y_spine
    rect metal4 [expr {$x_spine - 0.16}] [expr {$y_spine - 0.15}] [expr {$x_cap + 0.6}] [expr {$y_spine + 0.15}]
    set x_tie [expr {$x_cap + $cap_w + 1.6}]
    via1 $x_tie $y_plate
    via2 $x_tie $y_plate
}
# one bottom plate under both, so that the capm edges keep 0.84 um apart
rect metal3 $x_cap -2.34 [expr {$x_cap + $cap_w + 1.86}] -1.9

# PORTS
label_port r metal2 [gate_x pull 0] $y_pad_pull 1
label_port rn metal2 [gate_x pull 1] $y_pad_pull 2
label_port clamp metal2 $x_clamp $y_pad_a1 3
label_port oa metal2 $x_oa_cross [expr {$y_a1 + 0.21}] 4
label_port oab metal3 $x_oab_cross [expr {$y_a2 - 0.21}] 5
label_port vddh metal2 $x_vddh_strap $y_vddh 6
label_port vss metal2 $x_vss $y_vss 7

write_block
quit -noprompt
