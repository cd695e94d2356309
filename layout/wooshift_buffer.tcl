set cell wooshift_buffer
set out build/layout

source layout/common.tcl

# DEVICE HELPERS
# Each device is generated without a guard ring, measured in its own cell and
# placed by its diffusion: bottom edge for the p row, top edge for the n row.
proc measure {def type} {
    set part {}
    load $def
    foreach layer [list mv${type}diff mv${type}dc pc poly li m1] {
        select top cell
        select clear
        select area $layer
        dict set part $layer [lmap v [select bbox] { magic::i2u $v }]
    }
    select top cell
    dict set part bbox [lmap v [box values] { magic::i2u $v }]
    select clear
    return $part
}

proc device {name type w nf x_center y_edge} {
    global cell dev staging
    box position [u [expr {$staging * 25}]] [u 30]
    incr staging
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l 0.5 nf $nf guard 0 \
        topc [expr {$type eq "nfet"}] botc [expr {$type eq "pfet"}]
    set part [measure [instance list celldef $name] [string index $type 0]]
    load $cell

    # offset from the cell's own coordinates to the block's
    lassign [dict get $part mv[string index $type 0]diff] d1 d2 d3 d4
    set dx [expr {$x_center - ($d1 + $d3) / 2.0}]
    set dy [expr {$y_edge - ($type eq "pfet" ? $d2 : $d4)}]
    lassign [dict get $part bbox] b1 b2
    select cell $name
    move to [u [expr {$b1 + $dx}]] [u [expr {$b2 + $dy}]]

    lassign [dict get $part mv[string index $type 0]dc] c1
    set pitch [expr {([lindex [dict get $part mv[string index $type 0]dc] 2] - $c1 - 0.17) / $nf}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$c1 + 0.085 + $i * $pitch + $dx}]
        if {$i < $nf} { lappend gates [expr {$c1 + 0.085 + ($i + 0.5) * $pitch + $dx}] }
    }
    lassign [dict get $part pc] - pad_low - pad_high
    set core {}
    foreach layer [list mv[string index $type 0]diff poly li m1] {
        lassign [dict get $part $layer] l1 l2 l3 l4
        set box [list [expr {$l1 + $dx}] [expr {$l2 + $dy}] [expr {$l3 + $dx}] [expr {$l4 + $dy}]]
        if {$core eq ""} { set core $box } else {
            set core [list [expr {min([lindex $core 0], [lindex $box 0])}] \
                [expr {min([lindex $core 1], [lindex $box 1])}] \
                [expr {max([lindex $core 2], [lindex $box 2])}] \
                [expr {max([lindex $core 3], [lindex $box 3])}]]
        }
    }
    dict set dev $name [dict create type $type strips $strips gates $gates \
        pad [expr {($pad_low + $pad_high) / 2.0 + $dy}] \
        bottom [expr {$d2 + $dy}] top [expr {$d4 + $dy}] core $core]
}

proc strip_x {name i} { global dev; lindex [dict get $dev $name strips] $i }
proc gate_x {name i} { global dev; lindex [dict get $dev $name gates] $i }
proc field {name key} { global dev; dict get $dev $name $key }

proc shift {name dy} {
    global dev
    select cell $name
    lassign [lmap v [box values] { magic::i2u $v }] x1 y1
    move to [u $x1] [u [expr {$y1 + $dy}]]
    foreach key {pad bottom top} {
        dict set dev $name $key [expr {[field $name $key] + $dy}]
    }
    lassign [field $name core] c1 c2 c3 c4
    dict set dev $name core [list $c1 [expr {$c2 + $dy}] $c3 [expr {$c4 + $dy}]]
}

proc bounds {names} {
    set all {}
    foreach name $names {
        set core [field $name core]
        if {$all eq ""} { set all $core } else {
            set all [list [expr {min([lindex $all 0], [lindex $core 0])}] \
                [expr {min([lindex $all 1], [lindex $core 1])}] \
                [expr {max([lindex $all 2], [lindex $core 2])}] \
                [expr {max([lindex $all 3], [lindex $core 3])}]]
        }
    }
    return $all
}

# Guard ring from the kit's own ring procedure, drawn in the block around a
# contact-centre rectangle. Metal1 goes on the outer side only, so that gate
# links cross the inner side on metal1.
proc guard {type x1 y1 x2 y2 metal_side} {
    if {$type eq "pfet"} {
        set kind {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    } else {
        set kind {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    }
    set parameters [dict merge $sky130::ruleset $kind \
        [list glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1 \
            viagl 0 viagr 0 viagt [expr {$metal_side eq "top" ? 100 : 0}] \
            viagb [expr {$metal_side eq "bottom" ? 100 : 0}]]]
    tech unlock *
    box values [u [expr {($x1 + $x2) / 2.0}]] [u [expr {($y1 + $y2) / 2.0}]] \
        [u [expr {($x1 + $x2) / 2.0}]] [u [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    tech revert
}

# via1 and via2 on one spot
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# DEVICES
# Stages run left to right. Each stage's p and n devices share their centre, so
# every gate column runs straight down from the p row to the n row. The first
# stage's fingers are separate transistors with their own gates: p1 holds Xp1b
# (clamp_n) and Xp1a (oa), n1 holds Xn1b (clamp_n, at vss) and Xn1a (oa, at x1).
load $cell
box 0 0 0 0
set dev {}
set staging 0
set pitch 0.79
set nf_out 6                    ;# output fingers, p4 4 um and n4 2 um each
set out_strips {}
set out_sources {}
for {set i 0} {$i <= $nf_out} {incr i} { lappend [expr {$i % 2 ? "out_strips" : "out_sources"}] $i }
set gap 0.5                     ;# diffusion to diffusion between devices
set x 0
set centers {}
foreach {name nf} [list n1h 1 p1 2 p2 1 p3 2 p4 $nf_out] {
    set half [expr {($nf * $pitch + 0.29) / 2.0}]
    dict set centers $name [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $gap}]
}
device n1h pfet 0.42 1 [dict get $centers n1h] 0
device p1 pfet 0.75 2 [dict get $centers p1] 0
device p2 pfet 2 1 [dict get $centers p2] 0
device p3 pfet 3.5 2 [dict get $centers p3] 0
device p4 pfet [expr {24.0 / $nf_out}] $nf_out [dict get $centers p4] 0

# RINGS AND WELL
# Ring contact centres sit 0.525 um out from the devices, as in the generator.
set margin 0.525
lassign [bounds {n1h p1 p2 p3 p4}] px1 py1 px2 py2
set ring_x1 [expr {$px1 - $margin}]
set ring_x2 [expr {$px2 + $margin}]
set p_ring_bottom [expr {$py1 - $margin}]
set p_ring_top [expr {$py2 + $margin}]
set well_bottom [expr {$p_ring_bottom - 0.145 - 0.33}]
set n_ring_top [expr {$well_bottom - 0.45 - 0.145}]   ;# 0.78 um from the n-tap (diff/tap.20)

# n row: placed at its own height first, then moved down so its ring clears the well
foreach {name w nf} [list n1 1 2 n2 1 1 n3 1.75 2 n4 [expr {12.0 / $nf_out}] $nf_out] {
    device $name nfet $w $nf [dict get $centers [string replace $name 0 0 p]] 0
}
set n_reach [lindex [bounds {n1 n2 n3 n4}] 3]
foreach name {n1 n2 n3 n4} {
    shift $name [expr {$n_ring_top - $margin - $n_reach}]
}
set n_ring_bottom [expr {[lindex [bounds {n1 n2 n3 n4}] 1] - $margin}]

guard pfet $ring_x1 $p_ring_bottom $ring_x2 $p_ring_top top
guard nfet $ring_x1 $n_ring_bottom $ring_x2 $n_ring_top bottom
set well_top [expr {$p_ring_top + 0.145 + 0.33}]
set well_left [expr {$ring_x1 - 0.145 - 0.33}]
set well_right [expr {$ring_x2 + 0.145 + 0.33}]
rect nwell $well_left $well_bottom $well_right $well_top

# SUPPLY RAILS
# The outer ring sides carry metal1, widened outwards and doubled on metal2.
set y_vddh [expr {$p_ring_top + 0.25}]
set y_vss [expr {$n_ring_bottom - 0.25}]
foreach {y_ring y_rail} [list $p_ring_top $y_vddh $n_ring_bottom $y_vss] {
    set sign [expr {$y_rail > $y_ring ? 1 : -1}]
    rect metal1 [expr {$ring_x1 - 0.115}] [expr {$y_ring - 0.115 * $sign}] \
        [expr {$ring_x2 + 0.115}] [expr {$y_rail + 0.25 * $sign}]
    rect metal2 [expr {$ring_x1 - 0.115}] [expr {$y_rail - 0.25}] \
        [expr {$ring_x2 + 0.115}] [expr {$y_rail + 0.25}]
    for {set x_via [expr {$ring_x1 + 0.3}]} {$x_via < $ring_x2 - 0.2} {set x_via [expr {$x_via + 0.6}]} {
        via1 $x_via $y_rail x
    }
}

# SOURCES TO THE RAILS
foreach {name strips} [list p1 1 p2 0 p3 1 p4 $out_sources] {
    foreach i $strips {
        rect metal1 [expr {[strip_x $name $i] - 0.115}] [field $name top] [expr {[strip_x $name $i] + 0.115}] $p_ring_top
    }
}
foreach {name strips} [list n1 0 n2 0 n3 1 n4 $out_sources] {
    foreach i $strips {
        rect metal1 [expr {[strip_x $name $i] - 0.115}] $n_ring_bottom [expr {[strip_x $name $i] + 0.115}] [field $name bottom]
    }
}

# GATE COLUMNS
# metal1 from each p gate contact straight down to the n gate contact below
foreach {p n} {p1 n1 p2 n2 p3 n3 p4 n4} {
    foreach x [field $p gates] {
        rect metal1 [expr {$x - 0.13}] [field $n pad] [expr {$x + 0.13}] [field $p pad]
    }
}
set x_n1h [gate_x n1h 0]

# CHANNEL TRACKS
# Two metal2 tracks between the rows: a for clamp_n and x1, x3; b for oa and x2
set y_track_a [expr {$well_bottom + 0.2}]
set y_track_b [expr {$well_bottom - 0.5}]
set x_port [expr {$ring_x1 - 0.115}]

# clamp_n: n1h, p1 and n1 first fingers
rect metal1 [expr {$x_n1h - 0.13}] [expr {$y_track_a - 0.16}] [expr {$x_n1h + 0.13}] [field n1h pad]
via1 $x_n1h $y_track_a
via1 [gate_x p1 0] $y_track_a
m2 $x_port [gate_x p1 0] $y_track_a
# oa: second fingers of p1 and n1
via1 [gate_x p1 1] $y_track_b
m2 $x_port [gate_x p1 1] $y_track_b

# STAGE OUTPUTS
# Each output is a metal2 bus in both rows, joined by a metal3 column that also
# feeds the next stage's gates on a channel track.
set y_p [expr {[field p1 bottom] + 0.25}]
set y_n [expr {[field n1 top] - 0.25}]

# x1: n1h right strip, p1 outer strips and n1 right strip
foreach x [list [strip_x n1h 1] [strip_x p1 0] [strip_x p1 2]] { via1 $x $y_p }
m2 [strip_x n1h 1] [strip_x p1 2] $y_p
set x_x1 [strip_x p1 2]
via2 $x_x1 $y_p
stack $x_x1 $y_n
m3 $x_x1 $y_p $y_n
via2 $x_x1 $y_track_a
m2 $x_x1 [gate_x p2 0] $y_track_a
via1 [gate_x p2 0] $y_track_a

# n1: n1h left strip down to the middle strip of n1
set x_n1 [strip_x n1h 0]
stack $x_n1 $y_p
via2 $x_n1 $y_n
m3 $x_n1 $y_p $y_n
via1 [strip_x n1 1] $y_n
m2 $x_n1 [strip_x n1 1] $y_n

# x2
set x_x2 [strip_x p2 1]
stack $x_x2 $y_p
stack $x_x2 $y_n
m3 $x_x2 $y_p $y_n
via2 $x_x2 $y_track_b
m2 $x_x2 [gate_x p3 1] $y_track_b
foreach x [field p3 gates] { via1 $x $y_track_b }

# x3
set x_x3 [strip_x p3 1]
foreach {name row} [list p3 $y_p n3 $y_n] {
    via1 [strip_x $name 0] $row
    via1 [strip_x $name 2] $row
    m2 [strip_x $name 0] [strip_x $name 2] $row
    via2 $x_x3 $row
}
m3 $x_x3 $y_p $y_n
via2 $x_x3 $y_track_a
m2 $x_x3 [lindex [field p4 gates] end] $y_track_a
foreach x [field p4 gates] { via1 $x $y_track_a }

# OUTPUT
# Every drain strip of p4 and n4 carries a via column under one metal3 plate.
set y_out_top [expr {[field p4 top] - 0.25}]
set y_out_bottom [expr {[field n4 bottom] + 0.25}]
foreach i $out_strips {
    foreach {name y1 y2} [list p4 $y_p $y_out_top n4 $y_out_bottom $y_n] {
        set x [strip_x $name $i]
        # a strip too short for the column still gets one stack
        set y2 [expr {max($y1, $y2)}]
        for {set y $y1} {$y <= $y2 + 0.001} {set y [expr {$y + 0.5}]} { stack $x $y }
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.15}] [expr {$x + 0.2}] [expr {$y2 + 0.15}]
    }
}
set out_x1 [expr {[strip_x p4 1] - 0.5}]
set out_x2 [expr {[strip_x p4 [lindex $out_strips end]] + 0.5}]
rect metal3 $out_x1 [expr {$y_out_bottom - 0.17}] $out_x2 [expr {$y_out_top + 0.17}]

# PORTS
label_port oa metal2 [expr {$x_port + 0.1}] $y_track_b 1
label_port clamp_n metal2 [expr {$x_port + 0.1}] $y_track_a 2
label_port out metal3 [expr {($out_x1 + $out_x2) / 2}] [expr {($y_track_a + $y_track_b) / 2}] 3
label_port vddh metal2 [expr {($ring_x1 + $ring_x2) / 2}] $y_vddh 4
label_port vss metal2 [expr {($ring_x1 + $ring_x2) / 2}] $y_vss 5

# OUTPUT FILE
# gencell leaves a FIXED_BBOX on the block after the measuring loads, which Magic
# would write out as a stray boundary, so it is removed.
file mkdir $out
select top cell
property FIXED_BBOX ""
gds write $out/$cell.gds
quit -noprompt
