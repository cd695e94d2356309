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
