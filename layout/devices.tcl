# BLOCK
# Opens the block's cell with no devices placed yet; write_block saves it to build/layout.
proc open_block {name} {
    global cell out dev staging
    set cell $name
    set out build/layout
    load $cell
    box 0 0 0 0
    set dev {}
    set staging 0
}

# DEVICES WITHOUT RINGS
# Each device is generated without a guard ring, measured in its own cell and
# placed by its diffusion: bottom edge for a p row, top edge for an n row. The
# model is the kit's name after sky130_fd_pr__, such as pfet_g5v0d10v5 or nfet_01v8.
# Fingers of one device are separate transistors until their strips or gates are
# joined, so a device of nf fingers also draws nf transistors in series.
proc diff_layers {model} {
    set p [string index $model 0]
    if {[string match *g5v0d10v5 $model]} { return [list mv${p}diff mv${p}dc] }
    return [list ${p}diff ${p}dc]
}

proc measure {def model} {
    set part {}
    load $def
    foreach layer [concat [diff_layers $model] pc poly li m1] {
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

# gates: the side of the diffusion with the gate contacts (top, bottom, both or none);
# by default an n row has them on top and a p row below, facing the other row. With
# none the recorded pad position means nothing.
proc device {name model w nf x_center y_edge {l 0.5} {gates default}} {
    global cell dev staging
    # Below 0.26 um the generator alternates the contacts of several fingers between
    # the two sides whatever is asked, so such stacks are drawn as separate devices.
    if {$nf > 1 && $l < 0.26} { error "$name: $nf fingers of $l um would get alternating gate contacts" }
    set type [string range $model 0 3]
    if {$gates eq "default"} { set gates [expr {$type eq "nfet" ? "top" : "bottom"}] }
    box position [u [expr {$staging * 25}]] [u 30]
    incr staging
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 \
        topc [expr {$gates in {top both}}] botc [expr {$gates in {bottom both}}]
    set part [measure [instance list celldef $name] $model]
    load $cell
    lassign [diff_layers $model] diff contact

    # offset from the cell's own coordinates to the block's
    lassign [dict get $part $diff] d1 d2 d3 d4
    set dx [expr {$x_center - ($d1 + $d3) / 2.0}]
    set dy [expr {$y_edge - ($type eq "pfet" ? $d2 : $d4)}]
    lassign [dict get $part bbox] b1 b2
    select cell $name
    move to [u [expr {$b1 + $dx}]] [u [expr {$b2 + $dy}]]

    lassign [dict get $part $contact] c1
    set pitch [expr {([lindex [dict get $part $contact] 2] - $c1 - 0.17) / $nf}]
    set strips {}
    set gate_list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$c1 + 0.085 + $i * $pitch + $dx}]
        if {$i < $nf} { lappend gate_list [expr {$c1 + 0.085 + ($i + 0.5) * $pitch + $dx}] }
    }
    lassign [dict get $part pc] - pad_low - pad_high
    set core {}
    foreach layer [list $diff poly li m1] {
        lassign [dict get $part $layer] l1 l2 l3 l4
        set box [list [expr {$l1 + $dx}] [expr {$l2 + $dy}] [expr {$l3 + $dx}] [expr {$l4 + $dy}]]
        if {$core eq ""} { set core $box } else {
            set core [list [expr {min([lindex $core 0], [lindex $box 0])}] \
                [expr {min([lindex $core 1], [lindex $box 1])}] \
                [expr {max([lindex $core 2], [lindex $box 2])}] \
                [expr {max([lindex $core 3], [lindex $box 3])}]]
        }
    }
    dict set dev $name [dict create type $type strips $strips gates $gate_list \
        pad [expr {($pad_low + $pad_high) / 2.0 + $dy}] \
        bottom [expr {$d2 + $dy}] top [expr {$d4 + $dy}] \
        left [expr {$d1 + $dx}] right [expr {$d3 + $dx}] core $core]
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
# contact-centre rectangle. Metal1 goes on one side only (top, bottom or none),
# so that gate links cross the other sides on metal1. volts is 5 for the 5 V
# devices' rings and 1.8 for the thin devices' rings.
proc guard {type x1 y1 x2 y2 metal_side {volts 5}} {
    set mv [expr {$volts > 2 ? "mv" : ""}]
    if {$type eq "pfet"} {
        set kind [list plus_diff_type ${mv}nsd plus_contact_type ${mv}nsc sub_type nwell \
            guard_sub_surround [expr {$volts > 2 ? 0.33 : 0.18}]]
    } else {
        set kind [list plus_diff_type ${mv}psd plus_contact_type ${mv}psc sub_type psub]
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

# Supply rail along a ring's outer metal1 side: the side widened outwards to the rail,
# doubled on metal2 and tied down with a row of via1
proc rail {x1 x2 y_ring y_rail} {
    set sign [expr {$y_rail > $y_ring ? 1 : -1}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y_ring - 0.115 * $sign}] \
        [expr {$x2 + 0.115}] [expr {$y_rail + 0.25 * $sign}]
    rect metal2 [expr {$x1 - 0.115}] [expr {$y_rail - 0.25}] [expr {$x2 + 0.115}] [expr {$y_rail + 0.25}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
        via1 $x $y_rail x
    }
}

# via1 and via2 on one spot
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# gencell leaves a FIXED_BBOX on the block after the measuring loads, which Magic
# would write out as a stray boundary, so it is removed before the GDS is written.
proc write_block {} {
    global cell out
    file mkdir $out
    select top cell
    property FIXED_BBOX ""
    gds write $out/$cell.gds
}
