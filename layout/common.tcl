# HELPERS
# Magic's via1 and via2 are drawn with their enclosure, 0.26 and 0.28 um square.
proc u {v} { format %.3fum [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y {long y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$long eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# via3 from the kit's own procedure, 0.32 um square
proc via3 {x y} {
    box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc m2 {x1 x2 y1 {y2 {}}} {
    if {$y2 eq ""} { set y2 $y1 }
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.15}]
}

proc m3 {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.2}]
}

proc label_port {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}
