# DEVICE SIZES
# role    type  w     l    (um, one finger each, both halves)
set sizes {
    pd    nfet  1.5   0.5
    sw    pfet  1     0.5
    pu    pfet  1     0.5
    inv_n nfet  0.42  0.5
    inv_p pfet  0.42  0.5
    dk    pfet  0.42  0.5
}
set size {}
foreach {role type w l} $sizes { dict set size $role [list $type $w $l] }

set cell wooshift_cell_b
set out build/layout

# FLOORPLAN
# Rows from the top, each with its n-channel and p-channel device of the ob half.
# The obb half is the mirror image about x = 0. The ob half carries the inverter
# of oab, whose output drives the kick dummy on ob.
set rows {
    {ioab_n ioab_p ioa_n  ioa_p}
    {{}     sw_ob  {}     sw_obb}
    {pd_ob  pu_ob  pd_obb pu_obb}
    {{}     dk_ob  {}     dk_obb}
}
set roles {
    ioab_n inv_n  ioab_p inv_p  ioa_n inv_n  ioa_p inv_p
    sw_ob sw  sw_obb sw  pd_ob pd  pd_obb pd  pu_ob pu  pu_obb pu  dk_ob dk  dk_obb dk
}
set x_p -1.8                    ;# p column center
set gap_np 1.0                  ;# n-well edge to the n column's p-well
set gap_row 0.3
set x_jog 0.7                   ;# cross-coupling jogs, either side of the axis

# HELPERS
# Magic's via1 and via2 are drawn with their enclosure, 0.26 and 0.28 um square.
proc u {v} { format %.3fum [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y {long y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$long eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc m2 {x1 x2 y1 {y2 {}}} {
    if {$y2 eq ""} { set y2 $y1 }
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.15}]
}

proc m3 {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.2}]
}

# Terminal positions from the generator's drawing: source and drain strips 0.145 um
# beyond the gate edge, gate contacts just beyond the channel ends, and the guard
# ring's metal1 sides 0.325 um (nfet) or 0.475 um (pfet) inside the cell boundary.
proc strip {name side} {
    global dev
    lassign [dict get $dev $name] type w x y l
    list [expr {$x + $side * ($l / 2.0 + 0.145)}] $y
}

proc ring {name side} {
    global dev
    lassign [dict get $dev $name] type w x y l hw
    expr {$x + $side * ($hw - ($type eq "nfet" ? 0.325 : 0.475))}
}

proc gate {name end} {
    global dev
    lassign [dict get $dev $name] type w x y
    set reach [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    list $x [expr {$y + $end * $reach}]
}

proc tie {name side} {
    global dev
    lassign [dict get $dev $name] type w x y
    rect metal1 [lindex [strip $name $side] 0] [expr {$y - 0.15}] [ring $name $side] [expr {$y + 0.15}]
}

proc label_port {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# DEVICES
load $cell
box 0 0 0 0
set dev {}
set half_size {}
foreach row $rows {
    foreach name $row {
        if {$name eq ""} continue
        lassign [dict get $size [dict get $roles $name]] type w l
        # instances of one generated cell can't share a spot, so stage them apart
        box position [u [expr {[dict size $dev] * 20}]] 0
        # Metal1 on the ring's left and right sides only. On all four sides the
        # generator leaves metal1 slivers in the corners that fail met1.1 and mcon.2.
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 guard 1 \
            viagl 100 viagr 100
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set hw [expr {($x2 - $x1) / 400.0}]
        dict set half_size $name [list $hw [expr {($y2 - $y1) / 400.0}]]
        dict set dev $name [list $type $w 0 0 $l $hw]
    }
}

# PLACEMENT
# Rows and columns are spaced by the generated cells' boundaries, which lie
# 0.18 um (p-well) and 0.33 um (n-well) outside the guard rings.
set half_n 0
set half_p 0
dict for {name extent} $half_size {
    set column half_[string index [lindex [dict get $dev $name] 0] 0]
    set $column [expr {max([set $column], [lindex $extent 0])}]
}
set x_n [expr {$x_p - $half_p - $gap_np - $half_n}]
set y 0
foreach row $rows {
    set h 0
    foreach name $row {
        if {$name ne ""} { set h [expr {max($h, [lindex [dict get $half_size $name] 1])}] }
    }
    set y [expr {$y - $h}]
    foreach name $row column {n p n p} sign {1 1 -1 -1} {
        if {$name eq ""} continue
        set x [expr {$sign * ($column eq "n" ? $x_n : $x_p)}]
        lassign [dict get $half_size $name] hw hh
        select cell $name
        move to [u [expr {$x - $hw}]] [u [expr {$y - $hh}]]
        dict set dev $name [lreplace [dict get $dev $name] 2 3 $x $y]
    }
    set y [expr {$y - $h - $gap_row}]
}
set y_bottom [expr {$y + $gap_row}]

# N-WELL
# One well under both p columns keeps the 5 V well spacing rules out of the cell.
set top_p [expr {[lindex [dict get $dev ioab_p] 3] + [lindex [dict get $half_size ioab_p] 1]}]
set bottom_p [expr {[lindex [dict get $dev dk_ob] 3] - [lindex [dict get $half_size dk_ob] 1]}]
rect nwell [expr {$x_p - $half_p}] $bottom_p [expr {-$x_p + $half_p}] $top_p

# GUARD RINGS JOINED DOWN EACH COLUMN
foreach {column sign} {0 1 1 1 2 -1 3 -1} {
    set previous {}
    foreach row $rows {
        set name [lindex $row $column]
        if {$name eq ""} continue
        if {$previous ne ""} {
            set y_above [lindex [dict get $dev $previous] 3]
            set y_below [lindex [dict get $dev $name] 3]
            set x_above [ring $previous [expr {-$sign}]]
            set x_below [ring $name [expr {-$sign}]]
            rect metal1 [expr {min($x_above, $x_below) - 0.115}] [expr {$y_above - 1}] \
                [expr {max($x_above, $x_below) + 0.115}] [expr {$y_below + 1}]
        }
        set previous $name
    }
}

# SOURCE TIES
# side -1 is the outer strip of the ob half, so the mirror uses the opposite sign
foreach {left right side} {ioab_n ioa_n -1 ioab_p ioa_p 1 sw_ob sw_obb -1 pd_ob pd_obb -1} {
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

foreach s {1 -1} side {ob obb} inv {ioab ioa} {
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
