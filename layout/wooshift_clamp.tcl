set cell wooshift_clamp
set out build/layout

source layout/common.tcl
load $cell
box 0 0 0 0

# DEVICE PLACEMENT
# Each device is placed by its channel centre. Devices of a row abut so that
# neighbours share their diffusion contact, at the generator's own finger pitch
# of l + 0.29 um. Gate contacts sit on one side only ("top" or "bottom").
set dev {}
set stage 0
proc place {name type w l contact x y} {
    global dev stage
    if {$type eq "pfet"} {
        set dx [expr {$l / 2.0 + 0.47}]
        set dy [expr {$contact eq "top" ? 0.52 : 0.71}]
    } else {
        set dx [expr {$l / 2.0 + 0.29}]
        set dy [expr {$w / 2.0 + ($contact eq "top" ? 0.13 : 0.44)}]
    }
    set topc [expr {$contact eq "top"}]
    # instances of one generated cell can't share a spot, so stage them apart
    box position [u [expr {-200 - 20 * [incr stage]}]] [u -200]
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 \
        guard 0 topc $topc botc [expr {1 - $topc}]
    select cell $name
    move to [u [expr {$x - $dx}]] [u [expr {$y - $dy}]]
    dict set dev $name [list $type $w $l $contact $x $y]
}

proc pitch {l} { expr {$l + 0.29} }

# x of a source or drain contact, side -1 left and 1 right
proc contact {name side} {
    lassign [dict get $::dev $name] type w l contact x y
    expr {$x + $side * ($l / 2.0 + 0.145)}
}

# centre of the gate contact's metal1
proc gate_pad {name} {
    lassign [dict get $::dev $name] type w l contact x y
    set reach [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    list $x [expr {$contact eq "top" ? $y + $reach : $y - $reach}]
}

proc place_row {row type w contact x0 y} {
    set x $x0
    foreach {name l} $row {
        if {$name ne ""} {
            place $name $type $w $l $contact [expr {$x + [pitch $l] / 2.0}] $y
        }
        set x [expr {$x + [pitch $l]}]
    }
}

proc m1v {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc m1h {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.115}] [expr {max($x1, $x2)}] [expr {$y + 0.115}]
}

proc m4 {x1 y1 x2 y2} {
    rect metal4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Magic's via3 is drawn with its enclosure, 0.32 um square
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal1 strip with contacts on a guard ring's local interconnect
proc ring_strap {x1 y1 x2 y2 {direction default}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::mcon_draw $direction
}

# metal1 to metal4, with metal3 enough for its minimum area
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

# SENSE STACK
# Six rows of four in series, as a serpentine from vddh at the lower left to sense
# at the upper left. Rows of a pair face each other with their gate contacts
# merged, so one metal1 strap takes vss to eight gates.
set l_stack 5
set x_left 0
set x_right [expr {4 * [pitch $l_stack]}]
set y_stack {0 1.06 1.95 3.01 3.90 4.96}
foreach y $y_stack row {0 1 2 3 4 5} {
    set names {}
    for {set k 0} {$k < 4} {incr k} {
        # even rows run left to right, odd rows right to left
        set n [expr {$row % 2 == 0 ? 4 * $row + $k + 1 : 4 * $row + 4 - $k}]
        lappend names Xpullup$n $l_stack
    }
    place_row $names pfet 0.42 [expr {$row % 2 == 0 ? "top" : "bottom"}] $x_left $y
}

# serpentine turns
foreach {row x} [list 0 $x_right 1 $x_left 2 $x_right 3 $x_left 4 $x_right] {
    set y1 [lindex $y_stack $row]
    set y2 [lindex $y_stack [expr {$row + 1}]]
    via1 $x $y1
    via1 $x $y2
    m2 $x $x $y1 $y2
}

# gate straps and their vss bus
set x_gate_bus 21.6
foreach row {0 2 4} {
    m1h [expr {$x_left + 0.165}] [expr {$x_gate_bus + 0.115}] [expr {[lindex $y_stack $row] + 0.53}]
}
set y_gate_bus_top [expr {[lindex $y_stack 4] + 0.645}]

# LATCH ROW
# The halves mirror about the vddh contact shared by the two limiters. presentp
# sits at the left end on its own diffusion.
set y_latch -1.25
place_row {Xlatchp1 0.5 Xlimit1 8 Xlimit2 8 Xlatchp2 0.5} pfet 0.42 top 1.5 $y_latch
place_row {Xpresentp 0.5} pfet 0.42 top 0.1 $y_latch
set y_gate_p [lindex [gate_pad Xlatchp1] 1]
m1h [expr {[lindex [gate_pad Xlimit1] 0] - 3.98}] [expr {[lindex [gate_pad Xlimit2] 0] + 3.98}] $y_gate_p

# N ROW
# Diffusion tops aligned under the channel, gate contacts below. Every net leaves
# upwards on metal1, gates across their own channel. Left to right: the sense and
# latch devices, the set and reset stack, and the reset device with the wide latch
# pull-down.
set y_ntop -5.0
place_row {Xpresentn 0.5 Xsetsense 0.5 Xsetshield 0.5 Xlatchn1 0.5 Xsense 1.21 Xshield 0.5} nfet 0.42 bottom 1.51 [expr {$y_ntop - 0.21}]
place_row {Xsetpd 0.5 Xresetpdn 0.5 Xresetr 0.5} nfet 2 bottom 7.56 [expr {$y_ntop - 1}]
place_row {Xresetpresent 0.5 Xlatchn2 0.5} nfet 1 bottom 10.53 [expr {$y_ntop - 0.5}]
set vss_contacts [list [contact Xsetsense -1] [contact Xlatchn1 1] [contact Xsetpd 1] [contact Xlatchn2 1]]

# WELL AND GUARD RINGS
# One n-well and n-tap ring around every pfet, one p-tap ring around every nfet,
# both on local interconnect and strapped on metal1 only where a net lands. The
# p-tap is widened to 0.3 um first, because thick oxide around a lone 0.17 um tap
# is narrower than hvi.1 allows.
box values [u -0.7] [u -2.1] [u 21.9] [u 5.8]
sky130::mvnwell_draw

lassign {0.81 -7.95 12.8 -4.45} x1 y1 x2 y2
set x_ptap $x1
foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    rect mvpsd [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
}
box values [u $x1] [u $y1] [u $x2] [u $y2]
sky130::mvsubconn_guard_draw

ring_strap -0.785 -2.1 -0.615 5.8
ring_strap -0.785 -2.185 0.13 -2.015
ring_strap 10.3 -2.185 10.86 -2.015
ring_strap [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] -5.2
ring_strap $x1 -8.035 $x2 -7.865
foreach x $vss_contacts {
    ring_strap [expr {$x - 0.085}] -4.535 [expr {$x + 0.085}] -4.365 vert
}
ring_strap 4.585 -4.535 5.135 -4.365 vert

# CAPACITORS
# Each generated cell is placed by the lower left of its metal3. The kit keeps
# other metal3 1.2 um from a bottom plate, so the plates sit over the pfets and
# over the nfets with only metal1 and metal2 under them, and the top plates are
# reached on metal4. resetcap is mirrored to bring its top plate to the right.
foreach {name w x y} {
    Xsensecap 6 -0.6 -0.4
    Xbiasset 3 8.46 -1.25
    Xbiasclear 4.8 14.52 -1.25
    Xresetcap 4 1.6 -8.0
} {
    box position [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
}
select cell Xresetcap
sideways

# ROUTING CHANNEL
# Metal2 tracks between the rings. Pfet nets drop and nfet nets rise to them on
# metal1. vddh runs between clamp and clamp_n, which swing in opposite directions
# and slowed the set by their coupling when they were neighbours. present is kept
# off clamp, which it lifted 40 mV above VDDH as it rose. sense has only present
# beside it, because next to clamp_n the pd edge pulled it below vss.
set track(clamp) -2.75
set track(vddh) -3.25
set track(clamp_n) -3.75
set track(present) -4.25
set track(sense) -4.75

proc drop {net x y} {
    m1v $x $y $::track($net)
    via1 $x $::track($net)
}

# VDDH
set x_vddh [contact Xpresentp -1]
set x_limit [contact Xlimit1 1]
m1h -0.7 0 0
foreach x [list $x_vddh $x_limit] {
    m1v $x -2.1 $y_latch
    via1 $x $y_latch
}
m2 $x_vddh 12.1 $y_latch
m2 12.1 12.1 $y_latch -1.0
via2 12.1 -1.0
via_stack $x_vddh -1.9
m4 $x_vddh -1.9 $x_vddh 0.3

# shield gates, from their own track
m1v $x_vddh -2.1 $track(vddh)
via1 $x_vddh $track(vddh)
drop vddh {*}[gate_pad Xsetshield]
drop vddh {*}[gate_pad Xshield]
m2 $x_vddh [lindex [gate_pad Xshield] 0] $track(vddh)

# SENSE
via1 0 [lindex $y_stack 5]
m2 -0.5 6.1 [lindex $y_stack 5]
via2 6.1 [lindex $y_stack 5]
rect metal2 -0.64 $y_gate_p -0.36 [lindex $y_stack 5]
m2 -0.5 0.495 $y_gate_p
via1 0.495 $y_gate_p x
drop sense 0.495 $y_gate_p
drop sense [contact Xshield 1] $y_ntop
lassign [gate_pad Xpresentn] x1 y
lassign [gate_pad Xsetsense] x2
m1h [expr {$x1 - 0.23}] [expr {$x2 + 0.23}] $y
drop sense $x2 $y
m2 0.495 [contact Xshield 1] $track(sense)

# PRESENT
drop present [contact Xpresentp 1] $y_latch
drop present [contact Xpresentn -1] $y_ntop
drop present {*}[gate_pad Xresetpresent]
m2 [contact Xpresentp 1] [lindex [gate_pad Xresetpresent] 0] $track(present)

# CLAMP
drop clamp [lindex [gate_pad Xlatchp1] 0] $y_gate_p
drop clamp [contact Xlatchp2 1] $y_latch
drop clamp {*}[gate_pad Xlatchn1]
set x [contact Xlatchn2 -1]
drop clamp $x $y_ntop
via_stack $x $track(clamp)
m4 $x $track(clamp) $x -0.6
m2 [lindex [gate_pad Xlatchp1] 0] [contact Xlatchp2 1] $track(clamp)

# CLAMP_N
drop clamp_n [contact Xlatchp1 -1] $y_latch
drop clamp_n [lindex [gate_pad Xlatchp2] 0] $y_gate_p
drop clamp_n [contact Xlatchn1 -1] $y_ntop
drop clamp_n [contact Xsetpd -1] $y_ntop
drop clamp_n {*}[gate_pad Xlatchn2]
rect metal3 16.25 [expr {$track(clamp_n) - 0.25}] 16.75 [expr {$track(clamp_n) + 0.25}]
via2 16.5 $track(clamp_n)
via3 16.5 $track(clamp_n)
m4 16.5 $track(clamp_n) 16.5 -0.6
m2 [contact Xlatchp1 -1] [lindex [gate_pad Xlatchp2] 0] $track(clamp_n)

# RESET_MID
# the two reset_mid contacts face each other across the diffusion gap
set x1 [contact Xresetr 1]
set x2 [contact Xresetpresent -1]
rect metal1 [expr {$x1 - 0.115}] -5.7 [expr {$x2 + 0.115}] -5.3
via_stack [expr {($x1 + $x2) / 2}] -5.5
m4 7.0 -5.5 [expr {($x1 + $x2) / 2}] -5.5

# VSS
# The gate bus of the sense stack joins vss on metal2 at the latch gates.
via1 18.5 $y_gate_p x
m2 18.5 $x_gate_bus $y_gate_p
via2 20.1 $y_gate_p
m1v $x_gate_bus $y_gate_bus_top $y_gate_p
via1 $x_gate_bus $y_gate_p
m1v 5.05 $y_gate_p -4.45
foreach x $vss_contacts { m1v $x $y_ntop -4.45 }
via1 $x_ptap -6.0
m2 $x_ptap 2.7 -6.0
via2 2.7 -6.0

# PORTS
# In the schematic's order. A new port is one more line here.
set ports [list \
    vddl    metal1 {*}[gate_pad Xsense] \
    pd      metal1 {*}[gate_pad Xsetpd] \
    pdn     metal1 {*}[gate_pad Xresetpdn] \
    r       metal1 {*}[gate_pad Xresetr] \
    clamp   metal2 10 $track(clamp) \
    clamp_n metal2 10 $track(clamp_n) \
    vddh    metal2 5 $y_latch \
    vss     metal1 7 -7.95 \
]
set index 0
foreach {name layer x y} $ports { label_port $name $layer $x $y [incr index] }

# OUTPUT
file mkdir $out
select top cell
gds write $out/$cell.gds
quit -noprompt
