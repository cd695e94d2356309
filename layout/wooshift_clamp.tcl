source layout/common.tcl
source layout/devices.tcl
open_block wooshift_clamp


# LOCAL HELPERS
proc m1 {x1 y1 x2 y2 {half 0.085}} {
    rect metal1 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc li {x1 y1 x2 y2 {half 0.085}} {
    rect li [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc mcon {x y {direction default}} {
    box values [u [expr {$x - 0.085}]] [u [expr {$y - 0.085}]] [u [expr {$x + 0.085}]] [u [expr {$y + 0.085}]]
    sky130::mcon_draw $direction
}

# poly contact with its local interconnect and metal1
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    li $x [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    mcon $x $y
}

# metal1 up to metal4, with metal3 enough for its minimum area
proc via_stack {x y} {
    via1 $x $y
    plate_via $x $y
}

# metal2 up to metal4
proc plate_via {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc m2v {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc m4 {x1 y1 x2 y2} {
    rect metal4 [expr {min($x1, $x2) - 0.3}] [expr {min($y1, $y2) - 0.3}] \
        [expr {max($x1, $x2) + 0.3}] [expr {max($y1, $y2) + 0.3}]
}

# devices of one diffusion, abutting on their shared strips, listed as name w l
proc chain {model x_left y_edge parts {gates default}} {
    set x $x_left
    foreach {name w l} $parts {
        set length [expr {$l + 0.58}]
        device $name $model $w 1 [expr {$x + $length / 2.0}] $y_edge $l $gates
        set x [expr {$x + $length - 0.29}]
    }
    return [expr {$x + 0.29}]
}

# P ROWS
# Twelve rows of the sense stack, two 5 um fingers each, and below them the two
# latch halves, mirrored about the channel between them. Every gate on vss is one
# piece of poly: stack columns run through the 0.3 um row gaps into the limiters,
# so only the channel holds a gate contact for them.
set pitch_row 0.72
set y_l2 0
set y_l1 1.6
set y_stack_low [expr {$y_l1 + 0.42 + 0.47}]
set rows 12
for {set row 1} {$row <= $rows} {incr row} {
    device stack$row pfet_g5v0d10v5 0.42 2 5.435 [expr {$y_stack_low + ($rows - $row) * $pitch_row}] 5 none
}
set x_l 0.5
chain pfet_g5v0d10v5 $x_l $y_l1 {Xpresentp 0.42 0.5} bottom
set x [expr {$x_l + 0.79}]
device Xlimit1 pfet_g5v0d10v5 0.42 1 [expr {$x + 4.29}] $y_l1 8 none
device Xlimit2 pfet_g5v0d10v5 0.42 1 [expr {$x + 4.29}] $y_l2 8 none
set x [expr {$x + 8.29}]
chain pfet_g5v0d10v5 $x $y_l1 {Xlatchp1 0.42 0.5} bottom
chain pfet_g5v0d10v5 $x $y_l2 {Xlatchp2 0.42 0.5} top

# serpentine, vddh in at the top left and sense out at the bottom left
for {set row 1} {$row < $rows} {incr row} {
    set strip [expr {$row % 2 ? 2 : 0}]
    set x [strip_x stack$row $strip]
    li $x [field stack[expr {$row + 1}] top] $x [field stack$row bottom]
}

# poly joining the vss gates
for {set row 1} {$row < $rows} {incr row} {
    foreach gate {0 1} {
        set x [gate_x stack$row $gate]
        rect poly [expr {$x - 2.5}] [field stack[expr {$row + 1}] top] [expr {$x + 2.5}] [field stack$row bottom]
    }
}
set limit_x1 [expr {[gate_x Xlimit1 0] - 4}]
set limit_x2 [expr {[gate_x Xlimit1 0] + 4}]
rect poly $limit_x1 [field stack$rows bottom] [expr {[gate_x stack$rows 0] + 2.5}] [field Xlimit1 top]
rect poly [expr {[gate_x stack$rows 1] - 2.5}] [field stack$rows bottom] $limit_x2 [field Xlimit1 top]
rect poly $limit_x1 [field Xlimit2 top] $limit_x2 [field Xlimit1 bottom]
set y_channel [expr {([field Xlimit2 top] + [field Xlimit1 bottom]) / 2.0}]
set x_vss_gate 2.0
poly_contact $x_vss_gate $y_channel

# N ROW
# One row, diffusion tops aligned, gate contacts below. From the left: the sense
# devices, the sense set behind its shield, latchn1 and the present device on one
# diffusion, then the pd set device with the r and pdn stack, and the present
# device of the reset stack with latchn2 under the latch.
set y_ntop [expr {$y_l2 - 0.42 - 1.06 - 0.52}]
set x [chain nfet_g5v0d10v5 0 $y_ntop {
    Xshield 0.42 0.5 Xsense 0.42 1.21 Xsetsense 0.42 0.5 Xsetshield 0.42 0.5
    Xlatchn1 0.42 0.5 Xpresentn 0.42 0.5
} bottom]
set x [chain nfet_g5v0d10v5 [expr {$x + 0.3}] $y_ntop {Xsetpd 2 0.5 Xresetpdn 2 0.5 Xresetr 2 0.5} bottom]
chain nfet_g5v0d10v5 [expr {$x + 0.3}] $y_ntop {Xresetpresent 1 0.5 Xlatchn2 1 0.5} bottom

# WELL AND RINGS
# The n-tap ring sits 0.42 um from the p diffusion and the p-tap ring 0.52 um
# from the n diffusion (diff/tap.3), 0.3 um below the gate contacts and 1.06 um
# from the n-tap ring (diff/tap.20).
lassign [bounds [list stack1 Xlimit2 Xlatchp1 Xlatchp2 Xpresentp]] px1 py1 px2 py2
set p_left -0.42
set p_right [expr {$px2 + 0.42}]
set p_top [expr {[field stack1 top] + 0.42}]
set p_bottom [expr {[field Xlimit2 bottom] - 0.42}]
guard pfet $p_left $p_bottom $p_right $p_top top
rect nwell [expr {$p_left - 0.475}] [expr {$p_bottom - 0.475}] [expr {$p_right + 0.475}] [expr {$p_top + 0.475}]

lassign [bounds {Xshield Xsetpd Xlatchn2}] nx1 ny1 nx2 ny2
set n_top [expr {$p_bottom - 1.06}]
set n_bottom [expr {$ny1 - 0.3}]
set n_left [expr {$nx1 - 0.52}]
set n_right [expr {$nx2 + 0.52}]
guard nfet $n_left $n_bottom $n_right $n_top bottom

# P ROW WIRING
# vddh: the stack's first strip and the lower limiter reach the ring's left side
# on local interconnect, the upper limiter joins the lower one on metal2.
set y_l2_mid [expr {$y_l2 + 0.21}]
set y_l1_mid [expr {$y_l1 + 0.21}]
set x_vddh [strip_x Xlimit2 0]
li $p_left [expr {[field stack1 bottom] + 0.21}] [strip_x stack1 0] [expr {[field stack1 bottom] + 0.21}]
li $p_left $y_l2_mid $x_vddh $y_l2_mid
via1 $x_vddh $y_l2_mid
via1 $x_vddh $y_l1_mid
m2 $x_vddh $x_vddh $y_l2_mid $y_l1_mid

# latch cross links: clamp on metal2 from p1's gate down to p2's drain, clamp_n
# on metal1 round the right end from p2's gate up to p1's drain
set x_gate_p [gate_x Xlatchp1 0]
set x_drain [strip_x Xlatchp1 1]
set y_p1_gate [field Xlatchp1 pad]
set y_p2_gate [field Xlatchp2 pad]
set x_clamp_n 11.05
via1 $x_gate_p $y_p1_gate x
m2 $x_gate_p $x_gate_p $y_p1_gate $y_l2_mid
m2 $x_gate_p $x_drain $y_l2_mid
via1 $x_drain $y_l2_mid
m1 $x_gate_p $y_p2_gate $x_clamp_n $y_p2_gate
m1 $x_clamp_n $y_p2_gate $x_clamp_n $y_l1_mid
m1 $x_drain $y_l1_mid $x_clamp_n $y_l1_mid

# ROUTING CHANNEL
# Metal2 tracks between the rings. clamp reaches latchn1 through the limiter
# channel instead, so that clamp and clamp_n never run side by side. present keeps
# one empty track from clamp_n, and sense runs only where clamp_n does not.
set track(clamp_n) -0.25
set track(present) -1.3
set track(sense) -1.8
set y_n_strip [expr {$y_ntop - 0.21}]
set y_p_ring $p_bottom
set y_n_ring $n_top

proc up {net x y {half 0.115}} {
    m1 $x $y $x $::track($net) $half
    via1 $x $::track($net)
}

# sense
set x_sense [strip_x stack$rows 0]
via1 $x_sense [expr {[field stack$rows bottom] + 0.21}]
m2v $x_sense [expr {[field stack$rows bottom] + 0.21}] $track(sense)
up sense $x_sense $y_n_strip
li $x_sense $y_p1_gate [gate_x Xpresentp 0] $y_p1_gate
mcon $x_sense $y_p1_gate
via1 $x_sense $y_p1_gate
foreach name {Xpresentn Xsetsense} {
    up sense [gate_x $name 0] [field $name pad] 0.085
}
m2 $x_sense [gate_x Xpresentn 0] $track(sense)

# present
set x_present [expr {[strip_x Xpresentp 0] - 0.095}]
set x_present_via 0.9
m1 $x_present $y_l1_mid $x_present $track(present) 0.07
m1 $x_present $track(present) $x_present_via $track(present) 0.07
via1 $x_present_via $track(present)
up present [strip_x Xpresentn 1] $y_n_strip
up present [gate_x Xresetpresent 0] [field Xresetpresent pad] 0.085
m2 $x_present_via [gate_x Xresetpresent 0] $track(present)

# clamp
set x_clamp_gate [gate_x Xlatchn1 0]
m2 $x_gate_p $x_clamp_gate $y_p1_gate
via1 $x_clamp_gate $y_p1_gate x
m1 $x_clamp_gate $y_p1_gate $x_clamp_gate [field Xlatchn1 pad]
set y_clamp_jog [expr {($track(clamp_n) + $track(present)) / 2.0}]
m1 $x_drain $y_l2_mid $x_drain $y_clamp_jog 0.115
m1 $x_drain $y_clamp_jog [strip_x Xlatchn2 0] $y_clamp_jog 0.115
m1 [strip_x Xlatchn2 0] $y_clamp_jog [strip_x Xlatchn2 0] $y_n_strip 0.115

# clamp_n
set x_latchn2 [gate_x Xlatchn2 0]
set y_jog [expr {$y_ntop + 0.25}]
m1 $x_clamp_n $y_p2_gate $x_clamp_n $y_jog
m1 $x_latchn2 $y_jog $x_clamp_n $y_jog
m1 $x_latchn2 $y_jog $x_latchn2 [field Xlatchn2 pad]
via1 $x_clamp_n $track(clamp_n)
up clamp_n [strip_x Xsetshield 1] $y_n_strip
up clamp_n [strip_x Xsetpd 0] $y_n_strip
m2 [strip_x Xsetshield 1] $x_clamp_n $track(clamp_n)

# vddh to the shield gates
foreach {name x_ring} [list Xshield 1.4 Xsetshield 3.3] {
    set x_gate [gate_x $name 0]
    mcon $x_ring $y_p_ring
    m1 $x_ring $y_p_ring $x_ring $y_jog
    m1 $x_ring $y_jog $x_gate $y_jog
    m1 $x_gate $y_jog $x_gate [field $name pad]
}

# reset_mid across the diffusion gap, at its via stack
set y_island -2.6
set x1 [strip_x Xresetr 1]
set x2 [strip_x Xresetpresent 0]
m1 $x1 $y_island $x2 $y_island

# vss: n sources to the ring, the limiter and stack gates down from the channel
foreach {name strip} {Xsense 1 Xlatchn1 1 Xresetpdn 0 Xlatchn2 1} {
    set x [strip_x $name $strip]
    li $x $y_n_strip $x $y_n_ring
}
m1 $x_vss_gate $y_channel $x_vss_gate $y_n_ring
mcon $x_vss_gate $y_n_ring

# CAPACITORS
# Each generated cell is placed by the lower left of its metal3, the bottom plate.
# Metal3 of another net must stay 1.34 um from a capm (capm.11, capm.2b_a), so the
# plates keep to four corners: sensecap over the stack with its strip turned left,
# biasset beside it with its strip on top, biasclear and resetcap below on one vss
# plate. The clamp_n and reset_mid top plates come down on metal4 to via stacks
# over the n row, 1.5 um below the lower plates. clamp's via stack stands in the
# 4 um between resetcap and biasset, straight above latchp1's gate.
proc cap {name w x y {turn ""}} {
    global staging
    box position [u [expr {[incr staging] * 25}]] [u 60]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    if {$turn ne ""} {
        {*}$turn
        select cell $name
    }
    move to [u $x] [u $y]
}
set y_lower_caps -1.015
cap Xsensecap 6 -0.94 5.325 sideways
cap Xbiasset 3 8.06 6.265 {rotate 270}
cap Xbiasclear 4.8 -0.94 $y_lower_caps
cap Xresetcap 4 5.71 $y_lower_caps

# top plates
set x_clamp_n_island [strip_x Xsetpd 0]
set x_reset_island [strip_x Xresetr 1]
foreach x [list $x_clamp_n_island $x_reset_island] { via_stack $x $y_island }
set y_clamp_island 4.825
m2v $x_gate_p $y_p1_gate $y_clamp_island
plate_via $x_gate_p $y_clamp_island
m4 $x_gate_p $y_clamp_island $x_gate_p 6.8
m4 3.5 $y_island $x_clamp_n_island $y_island
m4 3.5 $y_island 3.5 -0.4
m4 $x_reset_island $y_island $x_reset_island -0.4

# bottom plates: sense from its column, vddh from the ring, vss from the n ring
m2v $x_sense [expr {[field stack$rows bottom] + 0.21}] 5.6
via2 $x_sense 5.6
set x_vddh_plate 10.5
via1 $x_vddh_plate $p_top x
m2v $x_vddh_plate $p_top 10.1
via2 $x_vddh_plate 10.1
set x_vss_plate [strip_x Xlatchn1 1]
mcon $x_vss_plate $y_n_ring vert
m1 $x_vss_plate $y_n_ring $x_vss_plate 0.6
stack $x_vss_plate 0.6

# sensecap's top plate to biasset's strip, both vddh
rect metal4 6.4 10.625 8.5 11.105

# PORTS
# In the schematic's order
set ports [list \
    vddl    metal1 [gate_x Xsense 0] [field Xsense pad] \
    pd      metal1 [gate_x Xsetpd 0] [field Xsetpd pad] \
    pdn     metal1 [gate_x Xresetpdn 0] [field Xresetpdn pad] \
    r       metal1 [gate_x Xresetr 0] [field Xresetr pad] \
    clamp   metal2 8 $y_p1_gate \
    clamp_n metal2 8 $track(clamp_n) \
    vddh    metal1 5 $p_top \
    vss     metal1 5 $n_bottom \
]
set index 0
foreach {name layer x y} $ports { label_port $name $layer $x $y [incr index] }

# OUTPUT
write_block
quit -noprompt
