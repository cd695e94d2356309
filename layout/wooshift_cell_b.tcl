# DEVICE SIZES
# role    type  w     l    (um, one finger each, both halves)
set sizes {
    pd    nfet  1.5   0.5
    sw    pfet  1     0.5
    pu    pfet  1     0.5
    inv_n nfet  0.42  0.5
    inv_p pfet  0.42  0.5
    dk    pfet  0.42  0.5
    keep  nfet  0.42  0.5
}
set size {}
foreach {role type w l} $sizes { dict set size $role [list $type $w $l] }

set cell wooshift_cell_b
set out build/layout

# FLOORPLAN
# Rows from the top, each with its n-channel and p-channel device of the ob half.
# The obb half is the mirror image about x = 0. The ob half carries the inverter
# of oab, whose output drives the kick dummy on ob. The input keepers take the two
# n-channel places left free beside the switches and the dummies, so the cell keeps
# its size.
set rows {
    {ioab_n ioab_p ioa_n  ioa_p}
    {kbn_1  sw_ob  kb_1   sw_obb}
    {pd_ob  pu_ob  pd_obb pu_obb}
    {kbn_2  dk_ob  kb_2   dk_obb}
}
set roles {
    ioab_n inv_n  ioab_p inv_p  ioa_n inv_n  ioa_p inv_p
    sw_ob sw  sw_obb sw  pd_ob pd  pd_obb pd  pu_ob pu  pu_obb pu  dk_ob dk  dk_obb dk
    kbn_1 keep  kbn_2 keep  kb_1 keep  kb_2 keep
}
set x_p -1.8                    ;# p column center
set gap_np 1.0                  ;# n-well edge to the n column's p-well
set gap_row 0.3
set x_jog 0.7                   ;# cross-coupling jogs, either side of the axis

# SHARED HELPERS, DEVICES, PLACEMENT AND RING JOINS
source layout/common.tcl
source layout/rows.tcl

# N-WELL
# One well under both p columns keeps the 5 V well spacing rules out of the cell.
set top_p [expr {[lindex [dict get $dev ioab_p] 3] + [lindex [dict get $half_size ioab_p] 1]}]
set bottom_p [expr {[lindex [dict get $dev dk_ob] 3] - [lindex [dict get $half_size dk_ob] 1]}]
rect nwell [expr {$x_p - $half_p}] $bottom_p [expr {-$x_p + $half_p}] $top_p

# SOURCE TIES
# side -1 is the outer strip of the ob half, so the mirror uses the opposite sign
foreach {left right side} {ioab_n ioa_n -1 ioab_p ioa_p 1 sw_ob sw_obb -1 pd_ob pd_obb -1 kbn_1 kb_1 1} {
    tie $left $side
    tie $right [expr {-$side}]
}

# SIGNAL ROUTING, ONE HALF AT A TIME
# Spines run on metal3, rows on metal2. Channel 1 lies between the n and p columns.
set x_strip_n [lindex [strip pd_ob 1] 0]
set x_strip_p [lindex [strip pu_ob -1] 0]
set pitch [expr {($x_strip_p - $x_strip_n - 1.0) / 2}]
set x_out [expr {$x_strip_n + 0.5}]                 ;# output node (ob)
set x_inv [expr {$x_out + $pitch}]                  ;# inverted switch gate (oabi)
set x_sw [expr {$x_inv + $pitch}]                   ;# switch gate (oab)
set x_gate_pd [expr {$x_n - 0.9}]

foreach s {1 -1} side {ob obb} inv {ioab ioa} keep {kbn kb} {
    # output node
    lassign [strip pd_$side $s] x1 y_out_top
    lassign [strip pu_$side [expr {-$s}]] x2 y
    via1 $x1 $y
    via1 $x2 $y
    m2 $x1 $x2 $y
    via2 [expr {$s * $x_out}] $y
    lassign [strip dk_$side [expr {-$s}]] x1 y_out_bottom
    lassign [strip dk_$side $s] x2 y
    via1 $x1 $y
    via1 $x2 $y
    m2 [expr {$s * $x_out}] $x2 $y
    via2 [expr {$s * $x_out}] $y
    m3 [expr {$s * $x_out}] $y_out_top $y_out_bottom

    # switch-gate inverter and the kick dummy
    lassign [strip ${inv}_n $s] x1 y
    lassign [strip ${inv}_p [expr {-$s}]] x2 y
    via1 $x1 $y
    via1 $x2 $y
    m2 $x1 $x2 $y
    via2 [expr {$s * $x_inv}] $y
    lassign [gate dk_$side -1] x y_dk
    via1 $x $y_dk x
    m2 $x [expr {$s * $x_inv}] $y_dk
    via2 [expr {$s * $x_inv}] $y_dk
    m3 [expr {$s * $x_inv}] $y $y_dk

    # switch gate
    lassign [gate ${inv}_n 1] x1 y1
    lassign [gate ${inv}_p 1] x2 y2
    via1 $x1 $y1 x
    via1 $x2 $y2 x
    m2 $x1 $x2 $y1 $y2
    via2 [expr {$s * $x_sw}] $y2
    lassign [gate sw_$side 1] x y_sw
    via1 $x $y_sw x
    m2 $x [expr {$s * $x_sw}] $y_sw
    via2 [expr {$s * $x_sw}] $y_sw
    m3 [expr {$s * $x_sw}] $y2 $y_sw

    # mid node, straight down the inner strips
    lassign [strip sw_$side $s] x y1
    lassign [strip pu_$side $s] x y2
    foreach y [list $y1 $y2] {
        via1 $x $y
        via2 $x $y
    }
    m3 $x $y1 $y2

    # input pull-down gate, out to the edge
    lassign [gate pd_$side 1] x y_pd
    via1 $x $y_pd x
    m2 $x [expr {$s * $x_gate_pd}] $y_pd

    # input keeper: the lower device (row 4) has the input on its inner strip, taken up
    # to the input's gate stub on metal3, and its gate on the output spine; the upper one
    # (row 2) is tied to vss and gated from the inverter spine. The series node runs
    # down the outer side.
    set x_keep [lindex [dict get $dev ${keep}_2] 2]
    lassign [strip ${keep}_2 $s] x y
    set x_in [expr {$x_keep + $s * 0.15}]
    via1 $x $y
    # no metal2 past the strip's via, which would come within 0.14 um of the output
    rect metal2 [expr {$x_in - $s * 0.2}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via2 $x_in $y
    m3 $x_in $y $y_pd
    via2 $x_in $y_pd
    set x_series [expr {$x_keep - $s * 1.25}]
    foreach device [list ${keep}_1 ${keep}_2] {
        lassign [strip $device [expr {-$s}]] x y
        via1 $x $y
        m2 $x $x_series $y
        via2 $x_series $y
        lappend y_series $y
    }
    m3 $x_series {*}$y_series
    unset y_series
    foreach device [list ${keep}_1 ${keep}_2] spine [list $x_inv $x_out] {
        lassign [gate $device 1] x y
        via1 $x $y x
        m2 $x [expr {$s * $spine}] $y
        via2 [expr {$s * $spine}] $y
    }

    # cross-coupled gate, brought to a jog beside the axis
    lassign [gate pu_$side -1] x y
    via1 $x $y x
    m2 $x [expr {$s * -$x_jog}] $y
    via2 [expr {$s * -$x_jog}] $y
    set y_gate_pu $y
}

# CROSS-COUPLING
# The two crossings sit on separate tracks below the pull-ups. Each runs from one
# half's output spine to the jog of the other half's pull-up gate.
set y_cross_obb [expr {$y_gate_pu - 0.6}]
set y_cross_ob [expr {$y_gate_pu - 1.2}]
m3 [expr {-$x_jog}] $y_gate_pu $y_cross_obb
via2 [expr {-$x_jog}] $y_cross_obb
m2 [expr {-$x_jog}] [expr {-$x_out}] $y_cross_obb
via2 [expr {-$x_out}] $y_cross_obb
m3 $x_jog $y_gate_pu $y_cross_ob
via2 $x_jog $y_cross_ob
m2 $x_jog $x_out $y_cross_ob
via2 $x_out $y_cross_ob

# SUPPLIES
# Each column's top ring is strapped to its rail along the ring's outer side.
set y_vss 0.6                    ;# the top row starts at y = 0
set y_vddhc [expr {$y_vss - 0.6}]
m2 [expr {$x_n - $half_n}] [expr {-$x_n + $half_n}] $y_vss
m2 [expr {$x_p - $half_p}] [expr {-$x_p + $half_p}] $y_vddhc
foreach {name sign y_rail} [list ioab_n 1 $y_vss ioa_n -1 $y_vss ioab_p 1 $y_vddhc ioa_p -1 $y_vddhc] {
    set y [lindex [dict get $dev $name] 3]
    set x_ring [ring $name [expr {-$sign}]]
    rect metal1 [expr {$x_ring - 0.115}] $y [expr {$x_ring + 0.115}] [expr {$y_rail + 0.16}]
    via1 $x_ring $y_rail
}

# PORTS
label_port b metal2 [expr {-$x_gate_pd}] $y_pd 1
label_port bn metal2 $x_gate_pd $y_pd 2
label_port oa metal3 [expr {-$x_sw}] [expr {$y_sw - 0.1}] 3
label_port oab metal3 $x_sw [expr {$y_sw - 0.1}] 4
label_port ob metal3 $x_out [expr {$y_out_top - 0.1}] 5
label_port obb metal3 [expr {-$x_out}] [expr {$y_out_top - 0.1}] 6
label_port vddhc metal2 0 $y_vddhc 7
label_port vss metal2 0 $y_vss 8

# OUTPUT
file mkdir $out
select top cell
gds write $out/$cell.gds
quit -noprompt
