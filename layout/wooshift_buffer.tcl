source layout/common.tcl
source layout/devices.tcl
open_block wooshift_buffer

# DEVICES
# Stages run left to right. Each stage's p and n devices share their centre, so
# every gate column runs straight down from the p row to the n row. The first
# stage's fingers are separate transistors with their own gates: p1 holds Xp1b
# (clamp_n) and Xp1a (oa), n1 holds Xn1b (clamp_n, at vss) and Xn1a (oa, at x1).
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
device n1h pfet_g5v0d10v5 0.42 1 [dict get $centers n1h] 0
device p1 pfet_g5v0d10v5 0.75 2 [dict get $centers p1] 0
device p2 pfet_g5v0d10v5 2 1 [dict get $centers p2] 0
device p3 pfet_g5v0d10v5 3.5 2 [dict get $centers p3] 0
device p4 pfet_g5v0d10v5 [expr {24.0 / $nf_out}] $nf_out [dict get $centers p4] 0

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
    device $name nfet_g5v0d10v5 $w $nf [dict get $centers [string replace $name 0 0 p]] 0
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
rail $ring_x1 $ring_x2 $p_ring_top $y_vddh
rail $ring_x1 $ring_x2 $n_ring_bottom $y_vss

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
write_block
quit -noprompt
