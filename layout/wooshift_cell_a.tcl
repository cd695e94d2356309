# DEVICE SIZES
# role    type  w     l    (um, one finger each, both halves)
set sizes {
    pd    nfet  2     0.5
    dm    nfet  4.8   0.5
    sw    pfet  1.5   0.5
    pu    pfet  1.5   0.5
    inv_n nfet  0.42  0.5
    inv_p pfet  0.42  0.5
    dk    pfet  0.42  0.5
    f_n   nfet  0.42  0.5
    f_p   pfet  0.42  0.5
}

set size {}
foreach {role type w l} $sizes { dict set size $role [list $type $w $l] }

set cell wooshift_cell_a
set out build/layout

# FLOORPLAN
# Rows from the top, each with its n-channel and p-channel device of the oa half.
# The oab half is the mirror image about x = 0. The clamp row is the one exception,
# because f_oa is an nfet and f_oab a pfet. The kick dummies sit just below their
# inverters, so that obi and obbi never run beside the output spines. Drawn in the
# bottom row, obi ran 15 um beside oa and coupled 1.6 fF onto it.
set rows {
    {f_oa   {}    {}     f_oab}
    {iob_n  iob_p iobb_n iobb_p}
    {{}     dk_oa {}     dk_oab}
    {{}     sw_oa {}     sw_oab}
    {pd_oa  pu_oa pd_oab pu_oab}
    {dm_oa  {}    dm_oab {}}
}
set roles {
    f_oa f_n  f_oab f_p  iob_n inv_n  iob_p inv_p  iobb_n inv_n  iobb_p inv_p
    sw_oa sw  sw_oab sw  pd_oa pd  pd_oab pd  pu_oa pu  pu_oab pu
    dm_oa dm  dm_oab dm  dk_oa dk  dk_oab dk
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
set top_p [expr {[lindex [dict get $dev f_oab] 3] + [lindex [dict get $half_size f_oab] 1]}]
set bottom_p [expr {[lindex [dict get $dev pu_oa] 3] - [lindex [dict get $half_size pu_oa] 1]}]
rect nwell [expr {$x_p - $half_p}] $bottom_p [expr {-$x_p + $half_p}] $top_p

# SOURCE TIES
# side -1 is the outer strip of the oa half, so the mirror uses the opposite sign
foreach {left right side} {iob_n iobb_n -1 iob_p iobb_p 1 sw_oa sw_oab -1 pd_oa pd_oab -1} {
    tie $left $side
    tie $right [expr {-$side}]
}
tie f_oa -1
tie f_oab -1

# SIGNAL ROUTING, ONE HALF AT A TIME
# Spines run on metal3, rows on metal2. Channel 1 lies between the n and p columns.
set x_strip_n [lindex [strip pd_oa 1] 0]
set x_strip_p [lindex [strip pu_oa -1] 0]
set pitch [expr {($x_strip_p - $x_strip_n - 1.0) / 2}]
set x_out [expr {$x_strip_n + 0.5}]                 ;# output node (oa)
set x_inv [expr {$x_out + $pitch}]                  ;# inverted switch gate (obi)
set x_sw [expr {$x_inv + $pitch}]                   ;# switch gate (ob)
set x_gate_pd [expr {$x_n - 1.6}]
set x_gate_dm [expr {$x_n - 0.9}]

foreach s {1 -1} side {oa oab} {
    set f [expr {$s == 1 ? "f_oa" : "f_oab"}]
    set inv_n [expr {$s == 1 ? "iob_n" : "iobb_n"}]
    set inv_p [expr {$s == 1 ? "iob_p" : "iobb_p"}]

    # output node
    # f_oa forces oa on its right strip. f_oab forces mid_oab, so that oab is pulled up
    # only through pu_oab once oa has fallen; it is joined on at the mid spine below.
    lassign [strip $f 1] x y_f
    set y_out_top [lindex [strip dk_$side $s] 1]
    if {$s == 1} {
        set y_out_top $y_f
        via1 $x $y_f
        m2 $x $x_out $y_f
        via2 $x_out $y_f
    }
    foreach {n p} [list pd_$side pu_$side] {
        lassign [strip $n $s] x1 y
        lassign [strip $p [expr {-$s}]] x2 y
        via1 $x1 $y
        via1 $x2 $y
        m2 $x1 $x2 $y
        via2 [expr {$s * $x_out}] $y
    }
    lassign [strip dk_$side [expr {-$s}]] x1 y
    lassign [strip dk_$side $s] x2 y
    foreach x [list $x1 $x2] { via1 $x $y }
    m2 [expr {$s * $x_out}] $x2 $y
    via2 [expr {$s * $x_out}] $y
    lassign [strip dm_$side [expr {-$s}]] x1 y
    foreach x [list $x1 [lindex [strip dm_$side $s] 0]] { via1 $x $y }
    m2 $x1 [expr {$s * $x_out}] $y
    via2 [expr {$s * $x_out}] $y
    set y_out_bottom $y
    m3 [expr {$s * $x_out}] $y_out_top $y_out_bottom

    # switch-gate inverter and the kick dummy
    lassign [strip $inv_n $s] x1 y
    lassign [strip $inv_p [expr {-$s}]] x2 y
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
    lassign [gate $inv_n 1] x1 y1
    lassign [gate $inv_p 1] x2 y2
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
    if {$s == -1} {
        lassign [strip f_oab 1] x_f y_f
        via1 $x_f $y_f
        m2 $x_f $x $y_f
        via2 $x $y_f
        m3 $x $y_f $y1
    }

    # input pull-down and charge dummy gates, out to the edge
    lassign [gate pd_$side 1] x y
    via1 $x $y x
    m2 $x [expr {$s * $x_gate_pd}] $y
    via2 [expr {$s * $x_gate_pd}] $y
    set y_gate_pd($side) $y
    lassign [gate dm_$side -1] x y
    via1 $x $y x
    m2 $x [expr {$s * $x_gate_dm}] $y
    via2 [expr {$s * $x_gate_dm}] $y
    set y_gate_dm($side) $y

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
set y_cross_oab [expr {$y_gate_pu - 0.6}]
set y_cross_oa [expr {$y_gate_pu - 1.2}]
m3 [expr {-$x_jog}] $y_gate_pu $y_cross_oab
via2 [expr {-$x_jog}] $y_cross_oab
m2 [expr {-$x_jog}] [expr {-$x_out}] $y_cross_oab
via2 [expr {-$x_out}] $y_cross_oab
m3 $x_jog $y_gate_pu $y_cross_oa
via2 $x_jog $y_cross_oa
m2 $x_jog $x_out $y_cross_oa
via2 $x_out $y_cross_oa

# INPUTS
# a drives pd_oab and dm_oa, an drives pd_oa and dm_oab
set y_a [expr {$y_bottom - 0.5}]
set y_an [expr {$y_a - 1.0}]
foreach {x1 y1 x2 y2 y_track} [list \
        $x_gate_dm $y_gate_dm(oa) [expr {-$x_gate_pd}] $y_gate_pd(oab) $y_a \
        $x_gate_pd $y_gate_pd(oa) [expr {-$x_gate_dm}] $y_gate_dm(oab) $y_an] {
    m3 $x1 $y1 $y_track
    m3 $x2 $y2 $y_track
    via2 $x1 $y_track
    via2 $x2 $y_track
    m2 $x1 $x2 $y_track
}

# CLAMP GATES
lassign [gate f_oa -1] x y_clamp
via1 $x $y_clamp x
m2 $x $x_gate_pd $y_clamp
lassign [gate f_oab -1] x y_clamp_n
via1 $x $y_clamp_n x
m2 $x $x_jog $y_clamp_n

# SUPPLIES
# Each column's top ring is strapped to its rail along the ring's outer side.
set y_vss 0.6                    ;# the top row starts at y = 0
set y_vddhc [expr {$y_vss - 0.6}]
m2 [expr {$x_n - $half_n}] [expr {-$x_n + $half_n}] $y_vss
m2 [expr {$x_p - $half_p}] [expr {-$x_p + $half_p}] $y_vddhc
foreach {name sign y_rail} [list f_oa 1 $y_vss iobb_n -1 $y_vss iob_p 1 $y_vddhc f_oab -1 $y_vddhc] {
    set y [lindex [dict get $dev $name] 3]
    set x_ring [ring $name [expr {-$sign}]]
    rect metal1 [expr {$x_ring - 0.115}] $y [expr {$x_ring + 0.115}] [expr {$y_rail + 0.16}]
    via1 $x_ring $y_rail
}

# PORTS
label_port a metal2 0 $y_a 1
label_port an metal2 0 $y_an 2
label_port ob metal3 $x_sw [expr {$y_sw - 0.1}] 3
label_port obb metal3 [expr {-$x_sw}] [expr {$y_sw - 0.1}] 4
label_port clamp metal2 $x_gate_pd $y_clamp 5
label_port clamp_n metal2 $x_jog $y_clamp_n 6
label_port oa metal3 $x_out [expr {$y_out_top - 0.1}] 7
label_port oab metal3 [expr {-$x_out}] [expr {$y_out_top - 0.1}] 8
label_port vddhc metal2 0 $y_vddhc 9
label_port vss metal2 0 $y_vss 10

# OUTPUT
file mkdir $out
select top cell
gds write $out/$cell.gds
quit -noprompt
