source layout/common.tcl
source layout/devices.tcl
open_block wooshift_cell_a

# FLOORPLAN
# One p row in one well and n-tap ring at vddhc over one n row in one p-tap ring at
# vss, the oa half on the left and the oab half mirrored on the right:
#
#   p row  iob_p   dk_oa  oa pu_oa mid_oa sw_oa vddhc sw_oab mid_oab pu_oab oab  dk_oab  f_oab iobb_p
#   n row  iob_n f_oa  dm_oa         oa pd_oa vss pd_oab oab          dm_oab         iobb_n
#
# The kick inverters stand at the outer edges, each on one gate column with its
# output on one metal3 column, so obi and obbi stay well away from the oa and oab
# spines (failures/obi-coupling.md). They reach their dummies above the p row.
set pitch 0.79                  ;# 5 V finger pitch at l = 0.5
set x_dk 2.765
set x_dm 2.37

# iob_n and f_oa stand 0.36 um from dm_oa, so that their thick-oxide areas merge.
# At 0.5 um the oxide edge below f_oa kept a 0.025 um step (hvi.2a).
set x_inv 4.995                 ;# inverter gate columns

# P ROW
# The kick dummies take their gate contacts on top, where obi and obbi arrive.
device pp pfet_g5v0d10v5 1.5 4 0 0              ;# pu_oa sw_oa sw_oab pu_oab
device dk_oa pfet_g5v0d10v5 0.42 1 -$x_dk 0 0.5 top
device dk_oab pfet_g5v0d10v5 0.42 1 $x_dk 0 0.5 top
device iob_p pfet_g5v0d10v5 0.42 1 -$x_inv 0
device iobb_p pfet_g5v0d10v5 0.42 1 $x_inv 0

# f_oab stands apart, outside iobb_p. Sharing iobb_p's vddhc strip put its clamp_n gate
# next to the obb gate (0.18 fF), and clamp_n's fall at the clamp's set took the
# floating obb 0.11 V below vss.
set x_force [expr {$x_inv + $pitch + 0.31 + 0.29}]
device f_oab pfet_g5v0d10v5 0.42 1 $x_force 0

# mid_oab over the p row to f_oab, on metal2 across the vddhc risers
set y_mid [expr {[field pp top] + 0.4}]
set x_mid1 [strip_x pp 3]
set x_mid2 [strip_x f_oab 1]
rect metal1 [expr {$x_mid1 - 0.115}] [field pp top] [expr {$x_mid1 + 0.115}] [expr {$y_mid + 0.16}]
rect metal1 [expr {$x_mid2 - 0.115}] [field f_oab top] [expr {$x_mid2 + 0.115}] [expr {$y_mid + 0.16}]
via1 $x_mid1 $y_mid
via1 $x_mid2 $y_mid
m2 $x_mid1 $x_mid2 $y_mid

# N ROW
# placed at its own height first, and moved down below the rings
device pn nfet_g5v0d10v5 2 2 0 0                ;# pd_oa pd_oab
device dm_oa nfet_g5v0d10v5 2.4 2 -$x_dm 0
device dm_oab nfet_g5v0d10v5 2.4 2 $x_dm 0
device in nfet_g5v0d10v5 0.42 2 [expr {-$x_inv + $pitch / 2}] 0  ;# iob_n f_oa
device iobb_n nfet_g5v0d10v5 0.42 1 $x_inv 0
set p_names {pp dk_oa dk_oab iob_p iobb_p f_oab}
set n_names {pn dm_oa dm_oab in iobb_n}

# RINGS AND WELL
# Ring contact centres sit 0.525 um out from the devices, as in the generator.
set margin 0.525
lassign [bounds $p_names] px1 py1 px2 py2
lassign [bounds $n_names] nx1 - nx2 -
set ring_x1 [expr {min($px1, $nx1) - $margin}]
set ring_x2 [expr {max($px2, $nx2) + $margin}]
set p_ring_bottom [expr {$py1 - $margin}]
set p_ring_top [expr {max($py2, $y_mid + 0.115) + $margin}]
set well_bottom [expr {$p_ring_bottom - 0.145 - 0.33}]
set n_ring_top [expr {$well_bottom - 0.45 - 0.145}]   ;# 0.78 um from the n-tap (diff/tap.20)
set n_reach [lindex [bounds $n_names] 3]
foreach name $n_names {
    shift $name [expr {$n_ring_top - $margin - $n_reach}]
}
set n_ring_bottom [expr {[lindex [bounds $n_names] 1] - $margin}]

guard pfet $ring_x1 $p_ring_bottom $ring_x2 $p_ring_top top
guard nfet $ring_x1 $n_ring_bottom $ring_x2 $n_ring_top bottom
rect nwell [expr {$ring_x1 - 0.145 - 0.33}] $well_bottom \
    [expr {$ring_x2 + 0.145 + 0.33}] [expr {$p_ring_top + 0.145 + 0.33}]

# SUPPLY RAILS
# The outer ring sides carry metal1, widened outwards and doubled on metal2.
set y_vddhc [expr {$p_ring_top + 0.25}]
set y_vss [expr {$n_ring_bottom - 0.25}]
foreach {y_ring y_rail} [list $p_ring_top $y_vddhc $n_ring_bottom $y_vss] {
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
foreach {name i} {pp 2 iob_p 1 iobb_p 0 f_oab 0} {
    set x [strip_x $name $i]
    rect metal1 [expr {$x - 0.115}] [field $name top] [expr {$x + 0.115}] $p_ring_top
}
foreach {name i} {pn 1 in 1 iobb_n 0} {
    set x [strip_x $name $i]
    rect metal1 [expr {$x - 0.115}] $n_ring_bottom [expr {$x + 0.115}] [field $name bottom]
}

# TRACKS
# Row buses on metal2 and spines on metal3. Between the rows run five metal2 tracks:
# ob and obb on the p gate contacts (1), the crossings of oa (2) and oab (3), a (4)
# and an on the n gate contacts (5). The n buses sit 1 um down the strips, away from
# track 5, which took an's coupling onto oab from 0.77 to 0.65 fF.
set y_pb [expr {[field pp bottom] + 0.21}]
set y_nb [expr {[field pn top] - 1.0}]
set y_small [expr {[field in top] - 0.21}]          ;# the 0.42 um n strips
set y_t1 [field pp pad]
set y_t5 [field pn pad]
set y_t2 [expr {$y_t1 - 0.6}]
set y_t3 [expr {$y_t1 - 1.2}]
set y_t4 [expr {($y_t3 + $y_t5) / 2}]

proc drop {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# OUTPUT NODES
# Each spine runs straight down from the outer strip of the four-finger device to
# the inner strip of the charge dummy.
foreach side {oa oab} i_pp {0 4} i_pn {0 2} track [list $y_t2 $y_t3] i_cross {3 0} {
    set x_spine [strip_x pp $i_pp]
    set p_strips [list $x_spine [strip_x dk_$side 0] [strip_x dk_$side 1]]
    set n_strips [concat [strip_x pn $i_pn] [field dm_$side strips]]
    foreach {strips y} [list $p_strips $y_pb $n_strips $y_nb] {
        foreach x $strips { via1 $x $y }
        m2 [tcl::mathfunc::min {*}$strips] [tcl::mathfunc::max {*}$strips] $y
        via2 $x_spine $y
    }
    m3 $x_spine $y_pb $y_nb
    set x_gate [gate_x pp $i_cross]
    via2 $x_spine $track
    m2 $x_spine $x_gate $track
    via1 $x_gate $track
    drop $x_gate $y_t1 $track
}

# f_oa drain
set x1 [strip_x in 2]
set x2 [strip_x dm_oa 0]
rect metal1 $x1 [expr {$y_small - 0.115}] $x2 [expr {$y_small + 0.115}]

# SWITCH GATES AND KICK INVERTERS
foreach {p_name n_name i_out i_switch dummy s} {iob_p in 0 1 dk_oa -1 iobb_p iobb_n 1 2 dk_oab 1} {
    set x_col [expr {$s * $x_inv}]
    set x_out [strip_x $p_name $i_out]
    set x_switch [gate_x pp $i_switch]
    set y_dk [field $dummy pad]

    drop $x_col [field $p_name pad] [field $n_name pad]
    via1 $x_switch $y_t1 x
    m2 $x_switch $x_col $y_t1
    via1 $x_col $y_t1 x

    stack $x_out $y_pb
    stack $x_out $y_small
    m3 $x_out $y_pb $y_small
    m2 $x_out $x_out $y_pb $y_dk
    m2 $x_out [gate_x $dummy 0] $y_dk
    via1 [gate_x $dummy 0] $y_dk x
}

# INPUTS
set a_gates [concat [field dm_oa gates] [gate_x pn 1]]
foreach x $a_gates {
    drop $x $y_t5 $y_t4
    via1 $x $y_t4 x
}
m2 [lindex $a_gates 0] [lindex $a_gates end] $y_t4
set an_gates [concat [gate_x pn 0] [field dm_oab gates]]
foreach x $an_gates { via1 $x $y_t5 x }
m2 [lindex $an_gates 0] [lindex $an_gates end] $y_t5

# CLAMP GATES
set x_clamp [gate_x in 1]
via1 $x_clamp $y_t5 x
set x_clamp_n [gate_x f_oab 0]
drop $x_clamp_n $y_t1 $y_t2
via1 $x_clamp_n $y_t2 x

# PORTS
label_port a metal2 -1 $y_t4 1
label_port an metal2 1 $y_t5 2
label_port ob metal1 -$x_inv $y_t3 3
label_port obb metal1 $x_inv $y_t3 4
label_port clamp metal2 $x_clamp $y_t5 5
label_port clamp_n metal2 $x_clamp_n $y_t2 6
label_port oa metal3 [strip_x pp 0] [expr {($y_pb + $y_nb) / 2}] 7
label_port oab metal3 [strip_x pp 4] [expr {($y_pb + $y_nb) / 2}] 8
label_port vddhc metal2 0 $y_vddhc 9
label_port vss metal2 0 $y_vss 10

# OUTPUT FILE
write_block
quit -noprompt
