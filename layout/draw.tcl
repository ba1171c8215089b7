# Drawing primitives of the layout scripts: boxes, vias, wires to terminals, rings

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc term {spec} {
    global placed
    lassign [split $spec .] name pin
    if {![dict exists $placed $name $pin]} {
        error "no terminal $spec"
    }
    return [dict get $placed $name $pin]
}

# metal3 at x joining metal2 wires at each y
proc riser {x args} {
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$args] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    foreach y $args {
        via2 $x $y
    }
}

proc label_at {text x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# metal1 from a strip's end to y (a supply rail or ring)
proc drop {spec y} {
    lassign [term $spec] x y1 y2
    set end [expr {$y < $y1 ? $y1 + 0.1 : $y2 - 0.1}]
    rect metal1 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
}

# ring of four strapped sides, each 0.9 um wide, outer edges given
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.9}]
    tap $kind $x1 [expr {$y2 - 0.9}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.9}] $y2
    tap $kind [expr {$x2 - 0.9}] $y1 $x2 $y2
}
