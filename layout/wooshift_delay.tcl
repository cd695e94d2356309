source layout/common.tcl
source layout/devices.tcl
open_block wooshift_delay

# FLOORPLAN
# Four bands, each a p row and an n row facing one routing channel. The bands
# alternate in direction, so neighbouring rows share one tap line and rail:
#   A  recharge inverters, pd, pds, level-down    p over n
#   B  input gate, C-element, handshake return     n over p
#   C  cell drivers and input holders              p over n
#   D  t_d chain                                   n over p
# Gates face the channel. Sources run out to the rails on metal1, drains join
# across the channel on metal3, and metal2 jogs at fixed levels in the channel
# take them to the gates. The level-down pfets are 5 V devices and sit at the top
# right in a well and ring of their own, 2 um from the thin well, under the pds
# capacitor.

set tap_space 0.355             ;# diffusion edge to tap line centre
set x_edge -0.5                 ;# vddl strap and pd's vertical, left of every column
set x_clamp 12.61
set x_vss 13.16
set mim_x 8.45                  ;# pds capacitor, lower left corner
set mim_y -3.5
set channel {A 2.2 B 2.2 C 2.2 D 1.75}
set height {Ap 1.68 An 0.42 Bn 0.84 Bp 1.68 Cp 1.68 Cn 0.84 Dn 1.4 Dp 0.84}

# row: channel edge, direction away from the channel
set rows {}
set taps 0
set y 0
foreach {band upper lower} {A Ap An B Bn Bp C Cp Cn D Dn Dp} {
    set edge [expr {$y - $tap_space - [dict get $height $upper]}]
    dict set rows $upper [list $edge 1]
    set edge [expr {$edge - [dict get $channel $band]}]
    dict set rows $lower [list $edge -1]
    set y [expr {$edge - [dict get $height $lower] - $tap_space}]
    lappend taps $y
}
lassign $taps y_t0 y_t1 y_t2 y_t3 y_t4

proc row_of {name} { global where; dict get $where $name }
proc edge {name} { global rows; lindex [dict get $rows [row_of $name]] 0 }
proc dir {name} { global rows; lindex [dict get $rows [row_of $name]] 1 }
proc far {name} { expr {[edge $name] + [dir $name] * [field $name width]} }
proc inner {name} { expr {[edge $name] + [dir $name] * 0.21} }
proc outer {name} { expr {[far $name] - [dir $name] * 0.17} }
proc rail_y {name} {
    global taps
    set index [lsearch {Ap An Bn Bp Cp Cn Dn Dp} [row_of $name]]
    lindex $taps [expr {($index + 1) / 2}]
}

# level k of a band's channel, counted from its lower row
proc level {band k} {
    global rows
    set lower [dict get {A An B Bp C Cn D Dp} $band]
    expr {[lindex [dict get $rows $lower] 0] + 0.65 + 0.45 * $k}
}

# device with its gates on the channel side, placed by its diffusion centre
proc put {name model w l nf row x} {
    global rows where dev
    lassign [dict get $rows $row] y_edge sign
    set gates [expr {$sign > 0 ? "bottom" : "top"}]
    if {[string match p* $model]} {
        set y [expr {$sign > 0 ? $y_edge : $y_edge - $w}]
    } else {
        set y [expr {$sign > 0 ? $y_edge + $w : $y_edge}]
    }
    dict set where $name $row
    device $name $model $w $nf $x $y $l $gates
    dict set dev $name width $w
}

# LOCAL HELPERS
proc sx {name i} { strip_x $name $i }
proc gx {name {k 0}} { gate_x $name $k }

proc m1v {x y1 y2 {half 0.115}} {
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc m1h {x1 x2 y {half 0.115}} {
    rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc to_rail {name args} {
    foreach i $args {
        m1v [sx $name $i] [expr {[far $name] - [dir $name] * 0.02}] [rail_y $name]
    }
}

proc drain {name i} { stack [sx $name $i] [inner $name] }

# metal1 between two facing strips of neighbouring devices
proc bar {a i b j} { m1h [sx $a $i] [sx $b $j] [inner $a] 0.13 }

# via1 and via2 on a bar
proc bar_stack {x y} {
    via1 $x $y x
    via2 $x $y
}

# metal2 over a row's far side between two strips
proc far_bar {a i b j} {
    set y [outer $a]
    via1 [sx $a $i] $y
    via1 [sx $b $j] $y
    m2 [sx $a $i] [sx $b $j] $y
}

proc gate_line {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.115}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.115}]
}

proc glink {a b} { gate_line [gx $a] [field $a pad] [field $b pad] }

# gate to a jog: metal1 from the pad and via1
proc gate_tap {name y {k 0}} {
    set x [gx $name $k]
    gate_line $x [field $name pad] $y
    via1 $x $y
}

# drains of one column, joined on metal3 across the channel
proc column {p i n j} {
    drain $p $i
    drain $n $j
    set x1 [expr {min([sx $p $i], [sx $n $j]) - 0.17}]
    set x2 [expr {max([sx $p $i], [sx $n $j]) + 0.17}]
    rect metal3 $x1 [expr {min([inner $p], [inner $n]) - 0.17}] $x2 [expr {max([inner $p], [inner $n]) + 0.17}]
}

# an inverter: sources out to the rails, drains joined, gates linked
proc inverter {p n {source 1}} {
    set drain [expr {1 - $source}]
    to_rail $p $source
    to_rail $n $source
    column $p $drain $n $drain
    glink $p $n
}

proc tap_line {kind x1 x2 y} {
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    paint [expr {$kind eq "n" ? "nsc" : "psc"}]
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint [expr {$kind eq "n" ? "nsd" : "psd"}]
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# DEVICES
# Band A. hold_p's three fingers are the three level-down pfets, each from vddl to holdn.
# r sits between rx and ry, so that r and rn, which switch together, are a column apart.
foreach {stage x l} {rx 0.365 0.15 r 1.54 0.5 ry 2.715 0.15 rn 3.89 0.5 pdn 5.165 0.15} {
    put ${stage}_p pfet_01v8 0.84 0.15 1 Ap $x
    put ${stage}_n nfet_01v8 0.42 $l 1 An $x
}
put pds_p pfet_01v8 1.68 0.15 1 Ap 6.165
put pds_n nfet_01v8 0.42 0.15 1 An 6.165
put pds_r nfet_01v8 0.42 0.67 2 An 7.905
put hold_p pfet_g5v0d10v5 0.84 0.5 3 Ap 11.04
put hold_n nfet_g5v0d10v5 0.42 0.5 1 An 11.04

# Band B. The C-element's columns mirror about its qn column.
put g_nd nfet_01v8 0.42 0.15 1 Bn 0.365
foreach {p n x} {g_pc g_nc 1.365 g_pb g_nb 2.365 g_pa g_na 3.365} {
    put $p pfet_01v8 0.42 0.15 1 Bp $x
    put $n nfet_01v8 0.84 0.15 1 Bn $x
}
foreach {p n x} {c_pa1 c_na1 4.365 c_pb1 c_nb1 5.365 c_pq c_nq 6.365 c_pb2 c_nb2 7.365 c_pa2 c_na2 8.365} {
    put $p pfet_01v8 1.68 0.15 1 Bp $x
    put $n nfet_01v8 0.84 0.15 1 Bn $x
}
put d1_p pfet_01v8 0.42 0.15 1 Bp 9.54
put d1_n nfet_01v8 0.42 0.5 1 Bn 9.54
put d2_p pfet_01v8 0.84 0.15 1 Bp 10.89
put d2_n nfet_01v8 0.42 0.5 1 Bn 10.89
put bd_h pfet_01v8 0.42 0.15 1 Bp 12.065
put bd_s nfet_01v8 0.84 0.15 1 Bn 12.065

# Band C
put bn_p pfet_01v8 1.26 0.15 1 Cp 1.195
put bn_n nfet_01v8 0.42 1 1 Cn 0.945
put h_a nfet_g5v0d10v5 0.42 0.5 1 Cn 2.635
put a_p pfet_01v8 1.68 0.15 1 Cp 4.075
put a_n nfet_01v8 0.84 0.25 1 Cn 4.075
put an_p pfet_01v8 1.68 0.15 1 Cp 5.3
put an_n nfet_01v8 0.84 0.25 1 Cn 5.3
put qn_p pfet_01v8 0.84 0.15 1 Cp 6.8
put qn_n nfet_01v8 0.42 0.15 1 Cn 6.8
put b_p pfet_01v8 1.26 0.15 1 Cp 7.975
put b_n nfet_01v8 0.42 1 1 Cn 8.265
put h_b nfet_g5v0d10v5 0.42 0.5 1 Cn 9.975
put hold_c pfet_01v8 1.68 1.4 2 Cp 10.445

# Band D. The t_d chain runs right to left under the drivers.
put s3_p pfet_01v8 0.84 0.15 1 Dp 1.225
put s3_n nfet_01v8 0.42 0.15 1 Dn 1.225
put s2_c nfet_01v8 1.4 1.4 1 Dn 2.85
put s2_t nfet_g5v0d10v5 0.42 1 1 Dn 4.99
put s2_p pfet_01v8 0.84 0.15 1 Dp 6.505
put s2_n nfet_01v8 0.42 0.15 1 Dn 6.505
put s1_t nfet_g5v0d10v5 0.42 1 1 Dn 8.02
put s1_p pfet_01v8 0.84 0.15 1 Dp 9.535
put s1_n nfet_01v8 0.42 0.15 1 Dn 9.535
put s1_c nfet_01v8 1.4 1.4 1 Dn 11.16

# TAPS, RAILS AND WELLS
# Tap lines run under the shared rails, and the channels carry none.
set x_left -0.7
tap_line n -0.1 6.3 $y_t0
# T1 breaks under hold_n: a 5 V device's hvi and hvntm reach 0.185 past its diffusion,
# a thin tap keeps 0.185 clear of both (hvdifftap.23, hvntm.6a), and tap_line's
# diffusion reaches 0.12 past the ends it is given
tap_line p -0.1 [expr {[field hold_n left] - 0.49}] $y_t1
tap_line p [expr {[field hold_n right] + 0.49}] 12.9 $y_t1
tap_line n -0.1 12.55 $y_t2
tap_line p -0.1 12.9 $y_t3
foreach {y x1 x2} [list $y_t0 $x_left 12.0 $y_t1 -0.2 13.3 $y_t2 $x_left 12.65 $y_t3 -0.2 13.3 $y_t4 $x_left 10.3] {
    rect metal1 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}
rect nwell -0.48 [expr {[edge pds_p] - 0.5}] 6.71 [expr {$y_t0 + 0.265}]
# bands B and C share a well, cut back over the gap above h_a
set well_bottom [expr {[edge a_p] - 0.5}]
set well_top [expr {[edge g_pa] + 0.5}]
set notch_x1 [expr {[sx bn_p 1] + 0.145 + 0.18}]
set notch_x2 [expr {[sx a_p 0] - 0.145 - 0.18}]
rect nwell -0.48 $well_bottom $notch_x1 $well_top
rect nwell $notch_x2 $well_bottom 12.91 $well_top
rect nwell $notch_x1 [expr {$y_t2 - 0.265}] $notch_x2 $well_top

# band D's three pfets each get a well and tap of their own, to keep the well small
foreach name {s3_p s2_p s1_p} {
    set x1 [expr {[sx $name 0] - 0.145}]
    set x2 [expr {[sx $name 1] + 0.145}]
    tap_line n [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y_t4
    rect nwell [expr {$x1 - 0.18}] [expr {$y_t4 - 0.265}] [expr {$x2 + 0.18}] [expr {[edge $name] + 0.5}]
}

# supply straps on metal3 at the block's sides: vddl at the left, vss at the right,
# where it also takes the capacitor's bottom plate
m3 $x_edge $y_t0 $y_t4
foreach y [list $y_t0 $y_t2 $y_t4] {
    via1 $x_edge $y x
    via2 $x_edge $y
}
m3 $x_vss [expr {$mim_y + 0.2}] $y_t3
foreach y [list $y_t1 $y_t3] {
    via1 $x_vss $y x
    via2 $x_vss $y
}

# LEVEL-DOWN ISLAND
# The ring's top side is the rail; gate pads join on metal1 below the fingers.
lassign [field hold_p core] x1 y1 x2 y2
set ring_x1 [expr {$x1 - 0.525}]
set ring_x2 [expr {$x2 + 0.525}]
set ring_bottom [expr {$y1 - 0.4}]
set ring_top [expr {$y_t0 - 0.21}]
guard pfet $ring_x1 $ring_bottom $ring_x2 $ring_top top 5
rect nwell [expr {$ring_x1 - 0.475}] [expr {$ring_bottom - 0.475}] [expr {$ring_x2 + 0.475}] [expr {$ring_top + 0.475}]
foreach i {0 2} { m1v [sx hold_p $i] [far hold_p] $ring_top }
to_rail hold_n 1
set y_pad [field hold_p pad]
m1h [gx hold_p 0] $x_clamp $y_pad
gate_line [gx hold_p 1] $y_pad [field hold_n pad]
via1 [sx hold_p 1] [inner hold_p]
via1 [sx hold_p 3] [inner hold_p]
m2 [sx hold_p 1] [sx hold_p 3] [inner hold_p]

# BAND A
# rn's drains are its right strips, so that ry's jog to its gate stays clear of them
foreach {stage drain} {rx 0 r 0 ry 0 rn 1 pdn 0} {
    to_rail ${stage}_p [expr {1 - $drain}]
    to_rail ${stage}_n [expr {1 - $drain}]
    column ${stage}_p $drain ${stage}_n $drain
    glink ${stage}_p ${stage}_n
}
to_rail pds_p 1
to_rail pds_r 2
column pds_p 0 pds_n 0
glink pds_p pds_n
bar pds_n 1 pds_r 0

# jogs: rx to r and ry, ry to rn, pdn to pds, and pd out to the left side
set a0 [level A 0]
set a1 [level A 1]
set a2 [level A 2]
foreach {from targets y} [list rx_p {r_p ry_p} $a0 ry_p {rn_p} $a1 pdn_p {pds_p} $a0] {
    set x [sx $from 0]
    via2 $x $y
    set x_end $x
    foreach target $targets {
        gate_tap $target $y
        set x_end [gx $target]
    }
    m2 $x $x_end $y
}
gate_tap pdn_p $a2
m2 $x_edge [gx pdn_p] $a2

# pds_r gates to vddl, down from the top rail through the empty p slot
set x_vddl 7.905
m1v $x_vddl $y_t0 [field pds_r pad] 0.13
m1h [gx pds_r 0] [gx pds_r 1] [field pds_r pad]

# holdn: down from the island on metal2, then along T1
set y_holdn $y_t1
set y_pdn [outer g_nb]
via1 [sx hold_n 0] [inner hold_n]
m2 [sx hold_n 0] [sx hold_n 0] [inner hold_p] $y_holdn
m2 [gx g_pc] [gx bd_h] $y_holdn

# pdn: its column continues into band B, then over the n-channel row to g_b
set x_pdn [sx pdn_n 0]
m3 $x_pdn [inner pdn_n] $y_pdn
via2 $x_pdn $y_pdn
m2 $x_pdn [gx g_pb] $y_pdn

# clamp: down the right side on metal2, under the capacitor, then along T3
set y_clamp [expr {$y_t3 - 0.45}]
via1 $x_clamp $y_pad x
m2 $x_clamp $x_clamp $y_pad $y_clamp
m2 [gx h_a] $x_clamp $y_clamp

# BAND B
set b0 [level B 0]
set b1 [level B 1]
set b2 [level B 2]

# input gate. g_nd's vddl strip runs out to the left and down to the rail on metal1.
m1h [sx g_nd 0] -0.35 [inner g_nd]
m1v -0.35 [inner g_nd] $y_t2
set x_g1 [expr {([sx g_nb 1] + [sx g_na 0]) / 2}]
via1 [sx g_nd 1] [inner g_nd]
m2 [sx g_nd 1] $x_g1 [inner g_nd]
to_rail g_nc 0
bar g_nc 1 g_nb 0
bar g_nb 1 g_na 0
via1 $x_g1 [inner g_nb] x
to_rail g_pc 0
to_rail g_pb 1
to_rail g_pa 0
bar g_pc 1 g_pb 0
column g_pa 1 g_na 1
foreach {p n} {g_pc g_nc g_pb g_nb g_pa g_na} { glink $p $n }

# ingn: the bar of g_pc and g_pb, g_pa, and both ingn columns of the C-element
set x_bar [expr {([sx g_pc 1] + [sx g_pb 0]) / 2}]
bar_stack $x_bar [inner g_pc]
m3 $x_bar [inner g_pc] $b0
via2 $x_bar $b0
via2 [sx g_pa 1] $b0
gate_tap c_pa1 $b0
gate_tap c_pa2 $b0
m2 $x_bar [gx c_pa2] $b0

# pd, holdn and pdn come down from above onto their gate links
m2 $x_edge $x_edge $a2 $b1
gate_tap g_nd $b1
m2 $x_edge [gx g_nd] $b1
set y_drop [expr {$y_t1 - 0.3}]
m2 [gx g_pc] [gx g_pc] $y_holdn $y_drop
foreach {name y_from} [list g_pc $y_drop g_pb $y_pdn] {
    set x [gx $name]
    via2 $x $y_from
    m3 $x $y_from $b2
    stack $x $b2
    gate_line $x [field $name pad] $b2
}

# C-element
to_rail c_pa1 0
to_rail c_pb2 1
to_rail c_pa2 0
to_rail c_nb1 1
to_rail c_nb2 1
to_rail c_na2 0
bar c_pa1 1 c_pb1 0
bar c_pb1 1 c_pq 0
bar c_pq 1 c_pb2 0
far_bar c_pb2 0 c_pa2 1
bar c_na1 1 c_nb1 0
bar c_nq 1 c_nb2 0
far_bar c_nb2 0 c_na2 1
foreach {p n} {c_pa1 c_na1 c_pb1 c_nb1 c_pq c_nq c_pb2 c_nb2 c_pa2 c_na2} { glink $p $n }

# q: both n-channel strips, then one column down to band C
via1 [sx c_na1 0] [inner c_na1]
m2 [sx c_na1 0] [sx c_nq 0] [inner c_nq]
column c_pq 0 c_nq 0
set x_q [sx c_pq 0]

# handshake return
inverter d1_p d1_n
to_rail d2_p 1
column d2_p 0 d2_n 0
glink d2_p d2_n
to_rail bd_h 1
to_rail bd_s 1
bar d2_n 1 bd_s 0
glink bd_h bd_s
via1 [sx bd_h 0] [inner bd_h]
m2 [sx d2_p 0] [sx bd_h 0] [inner bd_h]

set x_d1 [sx d1_p 0]
via2 $x_d1 $b0
gate_tap d2_p $b0
m2 $x_d1 [gx d2_p] $b0

# bdone to both bdone columns of the C-element
set x_bdone [sx d2_p 0]
via2 $x_bdone $b1
gate_tap c_pb1 $b1
gate_tap c_pb2 $b1
m2 [gx c_pb1] $x_bdone $b1

# holdn to bd, on through band B to the capacitors in band C
set x_holdn [gx bd_h]
via2 $x_holdn $y_holdn
m3 $x_holdn $y_holdn $b2
stack $x_holdn $b2
gate_line $x_holdn [field bd_h pad] $b2

# BAND C
set c0 [level C 0]
set c1 [level C 1]
set c2 [level C 2]
inverter bn_p bn_n
to_rail h_a 1
inverter a_p a_n
via1 [sx h_a 0] [inner h_a]
m2 [sx h_a 0] [sx a_n 0] [inner a_n]
inverter an_p an_n
inverter qn_p qn_n 0
inverter b_p b_n 0
to_rail h_b 1
via1 [sx h_b 0] [inner h_b]
m2 [sx b_n 1] [sx h_b 0] [inner b_n]
to_rail hold_c 0 1 2

# q to an and qn
m3 $x_q [inner c_pq] $c2
via2 $x_q $c2
gate_tap an_p $c2
gate_tap qn_p $c2
m2 [gx an_p] [gx qn_p] $c2

# qn up to the C-element and across to a
set x_qn [sx qn_p 1]
m3 $x_qn [inner qn_n] $b2
via2 $x_qn $b2
gate_tap c_pq $b2
m2 [gx c_pq] $x_qn $b2
via2 $x_qn $c1
gate_tap a_p $c1
m2 [gx a_p] $x_qn $c1

# b up to d1
set x_b [sx b_p 1]
m3 $x_b [inner b_p] $b2
via2 $x_b $b2
gate_tap d1_p $b2
m2 $x_b [gx d1_p] $b2

# holdn to the capacitor gates
m3 $x_holdn $b2 $c2
via2 $x_holdn $c2
gate_tap hold_c $c2 0
gate_tap hold_c $c2 1
m2 [gx hold_c 0] $x_holdn $c2

# clamp up to the input holders
foreach name {h_a h_b} {
    set x [gx $name]
    via2 $x $y_clamp
    m3 $x $y_clamp $c0
    stack $x $c0
    gate_line $x [field $name pad] $c0
}

# BAND D
set d0 [level D 0]
set d1 [level D 1]
inverter s3_p s3_n 0
to_rail s2_c 0 1
to_rail s2_p 1
to_rail s2_n 1
bar s2_t 1 s2_n 0
glink s2_p s2_n
to_rail s1_t 0
bar s1_t 1 s1_n 0
to_rail s1_p 0
column s1_p 1 s1_n 1
glink s1_p s1_n
to_rail s1_c 0 1

# limiter gates to vddl, up from the bottom rail between the p-channel devices
foreach name {s2_t s1_t} { m1v [gx $name] $y_t4 [field $name pad] 0.13 }

# s3 up to bn
set x_s3 [sx s3_n 1]
set x_rise [expr {$x_s3 + 0.2}]
m2 $x_s3 $x_rise [inner s3_n]
via2 $x_rise [inner s3_n]
m3 $x_rise [inner s3_n] $c0
via2 $x_rise $c0
gate_tap bn_p $c0
m2 [gx bn_p] $x_rise $c0

# s2: both drains, s3, the capacitor and up to b
set x_s2t [sx s2_t 0]
set x_s2 [sx s2_p 0]
drain s2_t 0
drain s2_p 0
m3 $x_s2t [inner s2_t] $d1
m3 $x_s2 [inner s2_p] $c0
via2 $x_s2t $d1
via2 $x_s2 $d1
gate_tap s3_n $d1
gate_tap s2_c $d1
m2 [gx s3_n] $x_s2 $d1
via2 $x_s2 $c0
gate_tap b_p $c0
m2 $x_s2 [gx b_p] $c0

# s1 to s2 and its capacitor, and qn down to s1
set x_s1 [sx s1_p 1]
via2 $x_s1 $d0
gate_tap s2_p $d0
gate_tap s1_c $d0
m2 [gx s2_p] [gx s1_c] $d0
m3 $x_qn [inner qn_n] $d1
via2 $x_qn $d1
gate_tap s1_n $d1
m2 $x_qn [gx s1_n] $d1

# PDS CAPACITOR
# Over the level-down island. Its top plate comes left on metal4 to the pds
# column, and its bottom plate meets the vss strap.
box position [u -30] [u -30]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 pds_c w 3 l 3
select cell pds_c
move to [u $mim_x] [u $mim_y]
set x_pds [sx pds_p 0]
set y_m4 [expr {$mim_y + 1.7}]
rect metal4 $x_pds [expr {$y_m4 - 0.3}] [expr {$mim_x + 1.0}] [expr {$y_m4 + 0.3}]
m3 $x_pds [inner pds_p] $y_m4
via3 $x_pds $y_m4

# PORTS
set ports [list \
    in metal1 [gx g_pa] $b1 \
    pd metal1 [gx pdn_p] $a1 \
    rch metal1 [gx rx_p] $a1 \
    clamp metal1 [gx hold_p] $y_pad \
    a metal3 [sx a_p 0] $c2 \
    an metal3 [sx an_p 0] $c1 \
    b metal3 $x_b $c1 \
    bn metal3 [sx bn_p 0] $c1 \
    r metal3 [sx r_p 0] $a1 \
    rn metal3 [sx rn_p 1] $a0 \
    pdn metal3 $x_pdn $a1 \
    pds metal3 $x_pds $a1 \
    vddl metal1 3.0 $y_t0 \
    vss metal1 3.0 $y_t1]
set index 0
foreach {name layer x y} $ports { label_port $name $layer $x $y [incr index] }

write_block
quit -noprompt
