# DEVICE SIZES
# role      type            w     l    (um, one finger each)
set sizes {
    inv_p     pfet_01v8       0.84  0.15
    inv_n     nfet_01v8       0.42  0.15
    pds_p     pfet_01v8       1.68  0.15
    pds_n     nfet_01v8       0.42  0.15
    pds_r     nfet_01v8       0.42  0.67
    r_p       pfet_01v8       0.84  0.15
    r_n       nfet_01v8       0.42  0.5
    gate_p    pfet_01v8       0.42  0.15
    gate_n    nfet_01v8       0.84  0.15
    c_p       pfet_01v8       1.68  0.15
    c_n       nfet_01v8       0.84  0.15
    drv_a_p   pfet_01v8       1.68  0.15
    drv_a_n   nfet_01v8       0.42  0.5
    drv_an_n  nfet_01v8       0.84  0.25
    td_p      pfet_01v8       0.84  0.15
    td_n      nfet_01v8       0.42  0.15
    td_cap    nfet_01v8       1.4   1.4
    td_limit  nfet_g5v0d10v5  0.42  1
    drv_b_p   pfet_01v8       1.26  0.15
    drv_b_n   nfet_01v8       0.42  0.5
    ret_p     pfet_01v8       0.42  0.15
    ret_n     nfet_01v8       0.42  0.5
    hold_cap  pfet_01v8       1.68  1.4
    hold_p    pfet_g5v0d10v5  0.84  0.5
    hold_n    nfet_g5v0d10v5  0.42  0.5
    holder    nfet_g5v0d10v5  0.42  0.5
}
set mim_size 3                  ;# pds capacitor, square

set size {}
foreach {role type w l} $sizes { dict set size $role [list $type $w $l] }

set cell wooshift_delay
set out build/layout

# FLOORPLAN
# One column per gate: the p-channel device above the routing channel, the n-channel
# device below it, mostly on the same gate net. Nets are given left, gate, right; the
# C-element's halves mirror about the qn column. The 5 V devices sit to the right in
# their own rings, and the pds capacitor to the left.
set columns {
    {pdn_p   inv_p    {vddl pd pdn}       pdn_n   inv_n    {vss pd pdn}}
    {pds_p   pds_p    {vddl pdn pds}      pds_n   pds_n    {pds1 pdn pds}}
    {-       -        -                   pds_r1  pds_r    {pds2 vddl pds1}}
    {-       -        -                   pds_r2  pds_r    {vss vddl pds2}}
    {rx_p    inv_p    {vddl rch rx}       rx_n    inv_n    {vss rch rx}}
    {r_p     r_p      {vddl rx r}         r_n     r_n      {vss rx r}}
    {ry_p    inv_p    {vddl rx ry}        ry_n    inv_n    {vss rx ry}}
    {rn_p    r_p      {vddl ry rn}        rn_n    r_n      {vss ry rn}}
    {g_pa    gate_p   {vddl in ingn}      g_na    gate_n   {g1 in ingn}}
    {g_pb    gate_p   {ingn pdn vddl}     g_nb    gate_n   {g1 pdn g2}}
    {-       -        -                   g_nd    inv_n    {vddl pd g1}}
    {g_pc    gate_p   {vddl holdn ingn}   g_nc    gate_n   {vss holdn g2}}
    {c_pa1   c_p      {vddl ingn c1p}     c_na1   c_n      {q ingn c1n}}
    {c_pb1   c_p      {c1p bdone q}       c_nb1   c_n      {c1n bdone vss}}
    {c_pq    c_p      {q qn c2p}          c_nq    c_n      {q qn c2n}}
    {c_pb2   c_p      {c2p bdone vddl}    c_nb2   c_n      {c2n bdone vss}}
    {c_pa2   c_p      {vddl ingn c2p}     c_na2   c_n      {vss ingn c2n}}
    {qn_p    inv_p    {vddl q qn}         qn_n    inv_n    {vss q qn}}
    {an_p    drv_a_p  {vddl q an}         an_n    drv_an_n {vss q an}}
    {a_p     drv_a_p  {vddl qn a}         a_n     drv_a_n  {vss qn a}}
    {s1_p    td_p     {vddl qn s1}        s1_n    td_n     {t1 qn s1}}
    {hold_c1 hold_cap {vddl holdn vddl}   s1_c    td_cap   {vss s1 vss}}
    {s2_p    td_p     {vddl s1 s2}        s2_n    td_n     {t2 s1 vss}}
    {hold_c2 hold_cap {vddl holdn vddl}   s2_c    td_cap   {vss s2 vss}}
    {s3_p    td_p     {vddl s2 s3}        s3_n    td_n     {vss s2 s3}}
    {b_p     drv_b_p  {vddl s2 b}         b_n     drv_b_n  {vss s2 b}}
    {bn_p    drv_b_p  {vddl s3 bn}        bn_n    drv_b_n  {vss s3 bn}}
    {d1_p    ret_p    {vddl b d1}         d1_n    ret_n    {vss b d1}}
    {d2_p    inv_p    {vddl d1 bdone}     d2_n    ret_n    {bds d1 bdone}}
    {bd_h    gate_p   {bdone holdn vddl}  bd_s    gate_n   {vss holdn bds}}
    {hold_p1 hold_p   {vddl clamp holdn}  hold_n  hold_n   {vss clamp holdn}}
    {hold_p2 hold_p   {holdn clamp vddl}  h_a     holder   {vss clamp a}}
    {hold_p3 hold_p   {vddl clamp holdn}  h_b     holder   {vss clamp b}}
    {-       -        -                   s1_t    td_limit {vss vddl t1}}
    {-       -        -                   s2_t    td_limit {t2 vddl s2}}
}

# Channel tracks on metal2, 0 next to the p-channel row. Nets of one column only
# run straight across on metal1 or metal3 and need none. holdn runs beside vddl and
# t1. A weakly held net lies next to nets that switch before it in the same direction
# or after it in the other, because the other orders push it past its rail.
# a lies below vss, away from the t_d chain: between t1 and t2 it took 4.1 fF from
# them, and as VDDL collapsed they took it 0.11 V below vss.
set tracks {
    vddl 0
    pds 1  rx 1  holdn 1
    pdn 2  c1p 2  c2p 2  t1 2
    pds1 3  ry 3  ingn 3  bds 3
    pds2 4  g2 4  qn 4  t2 4
    q 5  s2 5
    pd 6  c1n 6  c2n 6  s1 6  s3 6  d1 6  clamp 6
    bdone 7
    g1 8  b 8
    vss 9
    a 10
}
set track_pitch 0.48
set y_p 0                       ;# bottom of the p-channel diffusions
set gap_thin 0.3                ;# diffusion to diffusion between columns
set gap_thick 0.45
set gap_area 3.8                ;# thin to 5 V, for the 5 V n-well spacing

source layout/common.tcl

# LOCAL HELPERS
proc ring_strap {x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::mcon_draw
}

proc via3 {x y} {
    box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc m1v {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc m2h {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# DEVICES
load $cell
box 0 0 0 0
set dev {}
set stage 0
foreach column $columns {
    foreach {name role nets} $column {
        if {$name eq "-"} continue
        lassign [dict get $size $role] type w l
        set row [string index $type 0]
        # instances of one generated cell can't share a spot, so stage them apart
        box position [u [expr {-300 - 20 * [incr stage]}]] [u -300]
        # gate contact on the outer side, away from the channel
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 \
            topc [expr {$row eq "p"}] botc [expr {$row eq "n"}]
        dict set dev $name [list $row $type $w $l $nets]
    }
}
box position [u -300] [u -400]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 pds_c w $mim_size l $mim_size

# COLUMN POSITIONS
set x_right 0
set previous ""
set column_x {}
foreach column $columns {
    set half 0
    set thick 0
    foreach {name role nets} $column {
        if {$name eq "-"} continue
        lassign [dict get $dev $name] row type w l
        set half [expr {max($half, $l / 2.0 + 0.29)}]
        set thick [string match *g5v0* $type]
    }
    if {$previous eq ""} {
        set gap 0
    } elseif {$thick && !$previous} {
        set gap $gap_area
    } else {
        set gap [expr {$thick ? $gap_thick : $gap_thin}]
    }
    set x [expr {$x_right + $gap + $half}]
    lappend column_x $x
    set x_right [expr {$x + $half}]
    set previous $thick
}

# ROWS AND TRACKS
set last_track 0
dict for {net k} $tracks { set last_track [expr {max($last_track, $k)}] }
proc track_y {k} { expr {$::y_p - 0.45 - $k * $::track_pitch} }
set y_n [expr {[track_y $last_track] - 0.43}]     ;# top of the n-channel diffusions
set y_mid [expr {([track_y 0] + [track_y $last_track]) / 2}]

# PLACEMENT
# Cells are placed by their boundary, which lies 0.31 um below a p-channel
# diffusion (n-well) and 0.44 um below an n-channel one (gate contact).
foreach column $columns x $column_x {
    foreach {name role nets} $column {
        if {$name eq "-"} continue
        lassign [dict get $dev $name] row type w l
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set bottom [expr {$row eq "p" ? $y_p - 0.31 : $y_n - $w - 0.44}]
        move to [u [expr {$x - ($x2 - $x1) / 400.0}]] [u $bottom]
        dict lappend dev $name $x
    }
}

# TERMINALS
# Source and drain strips lie l/2 + 0.145 um off the gate center and span the
# diffusion. Gate pads sit 0.32 um above a p-channel or 0.275 um below an
# n-channel diffusion.
proc strip_x {name side} {
    lassign [dict get $::dev $name] row type w l nets x
    expr {$x + $side * ($l / 2.0 + 0.145)}
}
proc edge_y {name} {
    lassign [dict get $::dev $name] row type w l
    expr {$row eq "p" ? $::y_p : $::y_n}
}
proc pad_y {name} {
    lassign [dict get $::dev $name] row type w l
    expr {$row eq "p" ? $::y_p + $w + 0.32 : $::y_n - $w - 0.275}
}

# SOURCE AND DRAIN ROUTING
# Strips run on metal1 into the channel, to their net's track or, for a net of
# one column, to a bar at mid-channel.
set reach {}
proc land {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] x1 x2
        dict set reach $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

foreach column $columns {
    lassign $column p_name p_role p_nets n_name n_role n_nets
    foreach side {-1 1} index {0 2} {
        set bar {}
        foreach name [list $p_name $n_name] {
            if {$name eq "-"} continue
            set net [lindex [dict get $dev $name] 4 $index]
            set x [strip_x $name $side]
            if {[dict exists $tracks $net]} {
                set y [track_y [dict get $tracks $net]]
                m1v $x [edge_y $name] $y
                via1 $x $y
                land $net $x
            } else {
                m1v $x [edge_y $name] $y_mid
                lappend bar $x
                set direct($net) [list metal1 $x $y_mid]
            }
        }
        if {[llength $bar] == 2} {
            lassign $bar x1 x2
            rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y_mid - 0.115}] \
                [expr {max($x1, $x2) + 0.115}] [expr {$y_mid + 0.115}]
        }
    }
}

# GATE ROUTING
# Gate pads go up to metal3, which crosses the channel to the net's track. A column
# whose two devices share the gate gets one metal3 line from pad to pad. Otherwise
# each pad has its own line, and the p-channel gate's track must be the upper one.
foreach column $columns x $column_x {
    lassign $column p_name p_role p_nets n_name n_role n_nets
    set lines {}
    foreach name [list $p_name $n_name] {
        if {$name eq "-"} continue
        set net [lindex [dict get $dev $name] 4 1]
        set y [pad_y $name]
        via1 $x $y x
        via2 $x $y
        dict lappend lines $net $y
    }
    dict for {net ends} $lines {
        if {[dict exists $tracks $net]} {
            set y [track_y [dict get $tracks $net]]
            via2 $x $y
            lappend ends $y
            land $net $x
        } else {
            set direct($net) [list metal3 $x $y_mid]
        }
        m3 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }
}

# WELLS AND TAP RINGS
# Each ring is given by its contact centerlines. The thin-oxide p-channel devices
# share one n-well and ring, the n-channel devices one p-tap ring; the 5 V pfet has
# its own well, and the 5 V nfets share one ring.
set thin_p {}
set thin_n {}
set thick_p {}
set thick_n {}
dict for {name record} $dev {
    lassign $record row type w l nets x
    set group [expr {[string match *g5v0* $type] ? "thick" : "thin"}]_$row
    set left [expr {$x - $l / 2.0 - 0.29}]
    set right [expr {$x + $l / 2.0 + 0.29}]
    if {[set $group] eq ""} {
        set $group [list $left $right $w]
    } else {
        lassign [set $group] x1 x2 w_max
        set $group [list [expr {min($x1, $left)}] [expr {max($x2, $right)}] [expr {max($w_max, $w)}]]
    }
}

lassign $thin_p x1 x2 w_max
set ring(thin_p) [list [expr {$x1 - 0.5}] [expr {$y_p - 0.45}] [expr {$x2 + 0.5}] [expr {$y_p + $w_max + 0.8}]]
lassign $thin_n x1 x2 w_max
set ring(thin_n) [list [expr {$x1 - 0.5}] [expr {$y_n - $w_max - 0.76}] [expr {$x2 + 0.5}] [expr {$y_n + 0.43}]]
lassign $thick_p x1 x2 w_max
set ring(thick_p) [list [expr {$x1 - 0.6}] [expr {$y_p - 0.6}] [expr {$x2 + 0.6}] [expr {$y_p + $w_max + 0.9}]]
lassign $thick_n x1 x2 w_max
set ring(thick_n) [list [expr {$x1 - 0.6}] [expr {$y_n - $w_max - 0.86}] [expr {$x2 + 0.6}] [expr {$y_n + 0.6}]]

box values {*}[lmap v $ring(thin_p) {u $v}]
sky130::nwell_draw
box values {*}[lmap v $ring(thin_n) {u $v}]
sky130::subconn_guard_draw
box values {*}[lmap v $ring(thick_p) {u $v}]
sky130::mvnwell_draw
# The 5 V p-tap is widened to 0.3 um first, because thick oxide around a lone
# 0.17 um tap is narrower than hvi.1 allows.
lassign $ring(thick_n) x1 y1 x2 y2
foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    rect mvpsd [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
}
box values {*}[lmap v $ring(thick_n) {u $v}]
sky130::mvsubconn_guard_draw

# RING TIES
# Each ring is strapped on one side, next to the supply track it lands on.
set y_vddl [track_y 0]
set y_vss [track_y [dict get $tracks vss]]
foreach {name corner y_rail net} [list \
        thin_p {0 1} $y_vddl vddl  thin_n {0 3} $y_vss vss \
        thick_p {2 1} $y_vddl vddl  thick_n {2 3} $y_vss vss] {
    lassign $corner i j
    set x [lindex $ring($name) $i]
    set y [lindex $ring($name) $j]
    set y_strap [expr {$y + ($j == 1 ? 0.8 : -0.8)}]
    ring_strap [expr {$x - 0.085}] [expr {min($y, $y_strap)}] [expr {$x + 0.085}] [expr {max($y, $y_strap)}]
    m1v $x [expr {min($y, $y_rail)}] [expr {max($y, $y_rail)}]
    via1 $x $y_rail
    land $net $x
}

# PDS CAPACITOR
# Mirrored so that its top plate faces the block. Other metal3 stays 1.2 um from
# the bottom plate, so the top plate comes down on metal4 to a metal3 island
# beside it. The bottom plate lies over the vss track and lands on it outside
# the top plate.
set x_island [expr {[lindex $ring(thin_p) 0] - 1.0}]
select cell pds_c
sideways
lassign [box values] x1 y1 x2 y2
set mim_w [expr {($x2 - $x1) / 200.0}]
set mim_h [expr {($y2 - $y1) / 200.0}]
set mim_left [expr {$x_island - 0.25 - 1.25 - $mim_w}]
set mim_bottom [expr {$y_vss - 0.4}]
move to [u $mim_left] [u $mim_bottom]
set x_plate [expr {$mim_left + $mim_w - 0.2 - $mim_size / 2.0}]
set y_plate [expr {$mim_bottom + $mim_h / 2.0}]
set y_pds [track_y [dict get $tracks pds]]
rect metal4 [expr {$x_plate - 0.3}] [expr {$y_plate - 0.3}] [expr {$x_island + 0.3}] [expr {$y_plate + 0.3}]
rect metal4 [expr {$x_island - 0.3}] [expr {min($y_plate, $y_pds) - 0.3}] \
    [expr {$x_island + 0.3}] [expr {max($y_plate, $y_pds) + 0.3}]
via3 $x_island $y_pds
rect metal3 [expr {$x_island - 0.25}] [expr {$y_pds - 0.25}] [expr {$x_island + 0.25}] [expr {$y_pds + 0.25}]
via2 $x_island $y_pds
land pds $x_island
set x_bottom [expr {$mim_left + 0.9}]
via2 $x_bottom $y_vss
land vss $x_bottom

# TRACKS
dict for {net span} $reach {
    lassign $span x1 x2
    m2h $x1 $x2 [track_y [dict get $tracks $net]]
}

# PORTS
set index 0
foreach net {in pd rch clamp a an b bn r rn pdn pds vddl vss} {
    if {[dict exists $tracks $net]} {
        lassign [dict get $reach $net] x1 x2
        label_port $net metal2 [expr {($x1 + $x2) / 2}] [track_y [dict get $tracks $net]] [incr index]
    } else {
        lassign $direct($net) layer x y
        label_port $net $layer $x $y [incr index]
    }
}

# OUTPUT
file mkdir $out
select top cell
gds write $out/$cell.gds
quit -noprompt
