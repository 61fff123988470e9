# drawing helpers that both layout scripts source: rectangles on the 5 nm grid,
# wires by their centre line, and single vias with square pads

proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# contact and the square metal pads that meet both enclosure rules on either side
proc via {type x y} {
    array set spec {
        via1 {0.26 m1 0.32 m2 0.32}
        via2 {0.28 m2 0.37 m3 0.50}
        via3 {0.32 m3 0.50 m4 0.50}
        via4 {1.18 m4 1.18 m5 1.60}
    }
    lassign $spec($type) cut lower lpad upper upad
    foreach {layer pad} [list $lower $lpad $upper $upad] {
        set h [expr {$pad / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$cut / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
