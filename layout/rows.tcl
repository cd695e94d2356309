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
