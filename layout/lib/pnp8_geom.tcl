# Painting helpers for layout/pnp8.tcl. Coordinates are Magic internal units (snap internal).

# One rectangle of one layer; corners in any order.
proc pnp8_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A closed frame of width w whose outer edge is the rectangle x1 y1 x2 y2.
proc pnp8_frame {layer x1 y1 x2 y2 w} {
    pnp8_rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    pnp8_rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    pnp8_rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    pnp8_rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# A contact of layer cut on a wire of layer wire, from (x1,y1) to (x2,y2) along one axis, w wide;
# the cut is drawn narrower by enc on every side, the wire's enclosure of it.
proc pnp8_strap {wire cut x1 y1 x2 y2 w enc} {
    set h [expr {$w / 2}]
    if {$y1 == $y2} {
        pnp8_rect $wire [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        if {$cut ne ""} {
            pnp8_rect $cut [expr {$x1 - $h + $enc}] [expr {$y1 - $h + $enc}] \
                [expr {$x2 + $h - $enc}] [expr {$y1 + $h - $enc}]
        }
    } else {
        pnp8_rect $wire [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        if {$cut ne ""} {
            pnp8_rect $cut [expr {$x1 - $h + $enc}] [expr {$y1 - $h + $enc}] \
                [expr {$x1 + $h - $enc}] [expr {$y2 + $h - $enc}]
        }
    }
}

# A square via of layer cut, side s, centred on (x,y).
proc pnp8_via {cut x y s} {
    set h [expr {$s / 2}]
    pnp8_rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A port label on metal, filling the rectangle, numbered in the schematic's port order.
proc pnp8_port {name layer index x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
}
