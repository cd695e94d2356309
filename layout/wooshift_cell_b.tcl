source layout/common.tcl
source layout/devices.tcl
open_block wooshift_cell_b

# FLOORPLAN
# One p row in a shared n-well and one n row in a shared p-tap ring, the ob half on the
# left and the obb half its mirror image about x = 0. Each switch shares its mid node
# with its pull-up, and the two halves share the vddhc strip between the switches:
#   p row  ioab_p  dk_ob  [ob pu_ob mid_ob sw_ob vddhc sw_obb mid_obb pu_obb obb]  dk_obb  ioa_p
#   n row  ioab_n  [vss kbn_1 kbn kbn_2 bn]  [ob pd_ob vss pd_obb obb]  [b kb_2 kb kb_1 vss]  ioa_n
# The kick dummies and the inverter-gated keepers share their gate columns, and so do
# the two devices of each inverter. Gates face the channel between the rows, and every
# source strip runs straight out to its ring.
set gap 0.31                    ;# diffusion to diffusion within a row, close enough to merge the thick-oxide marker
set pitch 0.79                  ;# strip pitch at l = 0.5
set half_4 [expr {2 * $pitch + 0.145}]
set half_2 [expr {$pitch + 0.145}]
set half_1 [expr {$pitch / 2 + 0.145}]
set x_dk [expr {$half_4 + $gap + $half_1}]
set x_inv [expr {$x_dk + 2 * $half_1 + $gap}]
set x_keep [expr {$half_2 + $gap + $half_2}]

# P ROW
device sw_pu pfet_g5v0d10v5 1 4 0 0
foreach {name x} [list dk_ob -$x_dk dk_obb $x_dk ioab_p -$x_inv ioa_p $x_inv] {
    device $name pfet_g5v0d10v5 0.42 1 $x 0
}

# N ROW
# placed by the top edge of its diffusion, below the channel and the two rings
set margin 0.525                ;# ring contact centre to the devices, as in the generator
set y_p_ring [expr {[lindex [bounds {sw_pu dk_ob ioab_p}] 1] - $margin}]
set y_n_ring [expr {$y_p_ring - 0.145 - 0.33 - 0.45 - 0.145}]
set y_n [expr {$y_n_ring - $margin - 0.44}]
device pd nfet_g5v0d10v5 1.5 2 0 $y_n
device keep_bn nfet_g5v0d10v5 0.42 2 -$x_keep $y_n
device keep_b nfet_g5v0d10v5 0.42 2 $x_keep $y_n
foreach {name x} [list ioab_n -$x_inv ioa_n $x_inv] {
    device $name nfet_g5v0d10v5 0.42 1 $x $y_n
}

# RINGS AND WELL
lassign [bounds {sw_pu dk_ob dk_obb ioab_p ioa_p}] - - - p_top
lassign [bounds {pd keep_bn keep_b ioab_n ioa_n}] n_left n_bottom n_right
set ring_x2 [expr {max($n_right, [lindex [bounds {ioa_p}] 2]) + $margin}]
set ring_x1 [expr {-$ring_x2}]
set y_p_top [expr {$p_top + $margin}]
set y_n_bottom [expr {$n_bottom - $margin}]
guard pfet $ring_x1 $y_p_ring $ring_x2 $y_p_top top
guard nfet $ring_x1 $y_n_bottom $ring_x2 $y_n_ring bottom
rect nwell [expr {$ring_x1 - 0.475}] [expr {$y_p_ring - 0.475}] [expr {$ring_x2 + 0.475}] [expr {$y_p_top + 0.475}]

# SUPPLY RAILS
# The outer ring sides carry metal1, doubled on metal2.
set y_vddhc [expr {$y_p_top + 0.25}]
set y_vss [expr {$y_n_bottom - 0.25}]
rail $ring_x1 $ring_x2 $y_p_top $y_vddhc
rail $ring_x1 $ring_x2 $y_n_bottom $y_vss

# SOURCES TO THE RINGS
foreach {name i} {sw_pu 2 ioab_p 1 ioa_p 0} {
    rect metal1 [expr {[strip_x $name $i] - 0.115}] [field $name top] [expr {[strip_x $name $i] + 0.115}] $y_p_top
}
foreach {name i} {pd 1 keep_bn 0 keep_b 2 ioab_n 1 ioa_n 0} {
    rect metal1 [expr {[strip_x $name $i] - 0.115}] $y_n_bottom [expr {[strip_x $name $i] + 0.115}] [field $name bottom]
}

# CHANNEL TRACKS
# From the p gate contacts down: the switch gates, the two cross-couplings and the
# inverter outputs. Each pair of mirrored tracks shares its height.
set y_pad_p [field sw_pu pad]
set y_pad_n [field pd pad]
set y_cross_ob [expr {$y_pad_p - 0.55}]
set y_cross_obb [expr {$y_pad_p - 1.1}]
set y_kick [expr {$y_pad_p - 1.65}]
set y_bus_p [expr {[field sw_pu bottom] + 0.25}]
set y_bus_n [expr {$y_n - 0.21}]
set y_bus_pd [expr {$y_n - 1.2}]

foreach s {-1 1} side {ob obb} other {obb ob} inv {ioab ioa} keep {keep_bn keep_b} {
    set x_spine [expr {$s * [strip_x sw_pu 4]}]

    # inverter: gate column, and the output on metal3 from row to row
    set x [gate_x ${inv}_p 0]
    rect metal1 [expr {$x - 0.13}] [field ${inv}_n pad] [expr {$x + 0.13}] [field ${inv}_p pad]
    set x_invout [strip_x ${inv}_p [expr {$s < 0 ? 0 : 1}]]
    stack $x_invout $y_bus_p
    stack $x_invout [expr {$y_n - 0.21}]
    m3 $x_invout $y_bus_p [expr {$y_n - 0.21}]

    # switch gate: the switch contact to the inverter gate column
    set x_sw [gate_x sw_pu [expr {$s < 0 ? 1 : 2}]]
    via1 $x_sw $y_pad_p x
    via1 $x $y_pad_p x
    m2 $x_sw $x $y_pad_p

    # kick dummy and keeper gate column, fed from the inverter output
    set x_kick [gate_x dk_$side 0]
    set i_kick [expr {$s < 0 ? 0 : 1}]
    rect metal1 [expr {$x_kick - 0.13}] [field $keep pad] [expr {$x_kick + 0.13}] [field dk_$side pad]
    via2 $x_invout $y_kick
    via1 $x_kick $y_kick
    m2 $x_invout $x_kick $y_kick

    # output: the p row bus from the dummy to the pull-up strip, a metal3 spine down
    # to the pull-down's drain, and the output-gated keeper
    foreach i {0 1} { via1 [strip_x dk_$side $i] $y_bus_p }
    via1 $x_spine $y_bus_p
    m2 [strip_x dk_$side [expr {$s < 0 ? 0 : 1}]] $x_spine $y_bus_p
    via2 $x_spine $y_bus_p
    set x_pd [strip_x pd [expr {$s < 0 ? 0 : 2}]]
    via1 $x_pd $y_bus_pd
    stack $x_spine $y_bus_pd
    m2 $x_spine $x_pd $y_bus_pd
    set x_keep_gate [gate_x $keep [expr {$s < 0 ? 1 : 0}]]
    via1 $x_keep_gate $y_pad_n x
    m2 $x_keep_gate $x_spine $y_pad_n
    via2 $x_spine $y_pad_n
    m3 $x_spine $y_bus_p $y_bus_pd
    set y_spine($side) $y_bus_p

    # input: the keeper's inner strip to the pull-down gate
    set x_in [strip_x $keep [expr {$s < 0 ? 2 : 0}]]
    set x_pd_gate [gate_x pd [expr {$s < 0 ? 0 : 1}]]
    via1 $x_in $y_bus_n
    via1 $x_pd_gate $y_pad_n x
    m2 $x_in $x_pd_gate $y_bus_n
    rect metal2 [expr {$x_pd_gate - 0.2}] $y_bus_n [expr {$x_pd_gate + 0.2}] [expr {$y_pad_n + 0.15}]
    set y_input($side) $y_bus_n
}

# CROSS-COUPLING
# Each pull-up gate drops on metal1 to its own track and runs to the far spine.
foreach {gate y x_spine} [list 0 $y_cross_obb [strip_x sw_pu 4] 3 $y_cross_ob [strip_x sw_pu 0]] {
    set x [gate_x sw_pu $gate]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y_pad_p
    via1 $x $y
    m2 $x $x_spine $y
    via2 $x_spine $y
}

# MID NODE CAPACITORS
# Above the vddhc rail, mirrored, each bottom plate on the rail and each top plate dropped
# on metal4 to a via stack on its mid strip. The stacks sit low in the strip, 1.2 um of
# metal3 below the plates.
set y_cap [expr {$y_vddhc - 0.05}]
set y_land [expr {[field sw_pu bottom] + 0.3}]
foreach s {-1 1} side {ob obb} {
    set name cap_$side
    box position [u [expr {[dict size $dev] * 25}]] [u 60]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 1 l 1 wmin 1 lmin 1
    select cell $name
    lassign [lmap v [box values] { magic::i2u $v }] c1 c2 c3 c4
    if {$s < 0} { sideways }
    # the plate's own via strip faces outwards
    set x_plate [expr {$s < 0 ? -0.3 - ($c3 - $c1) : 0.3}]
    move to [u $x_plate] [u $y_cap]
    set x_mid [strip_x sw_pu [expr {$s < 0 ? 1 : 3}]]
    via1 $x_mid $y_land
    via2 $x_mid $y_land
    via3 $x_mid $y_land
    rect metal3 [expr {$x_mid - 0.3}] [expr {$y_land - 0.3}] [expr {$x_mid + 0.3}] [expr {$y_land + 0.3}]
    set x_top [expr {$x_plate + ($s < 0 ? ($c3 - $c1) - 0.7 : 0.7)}]
    rect metal4 [expr {min($x_mid, $x_top) - 0.16}] [expr {$y_land - 0.16}] [expr {max($x_mid, $x_top) + 0.16}] [expr {$y_land + 0.16}]
    rect metal4 [expr {$x_top - 0.16}] [expr {$y_land - 0.16}] [expr {$x_top + 0.16}] [expr {$y_cap + 0.7}]
    set x_strip [expr {$x_plate + ($s < 0 ? 0.25 : ($c3 - $c1) - 0.25)}]
    via2 $x_strip [expr {$y_vddhc + 0.05}]
}
# one bottom plate under both, as the plates may not stand 0.6 um apart
rect metal3 -0.3 $y_cap 0.3 [expr {$y_cap + $c4 - $c2}]

# PORTS
label_port b metal2 [gate_x pd 1] $y_pad_n 1
label_port bn metal2 [gate_x pd 0] $y_pad_n 2
label_port oa metal2 [gate_x ioa_p 0] $y_pad_p 3
label_port oab metal2 [gate_x ioab_p 0] $y_pad_p 4
label_port ob metal3 [strip_x sw_pu 0] [expr {$y_bus_p - 0.3}] 5
label_port obb metal3 [strip_x sw_pu 4] [expr {$y_bus_p - 0.3}] 6
label_port vddhc metal2 0 $y_vddhc 7
label_port vss metal2 0 $y_vss 8

write_block
quit -noprompt
