# Drawing primitives of the layout scripts: sizes, boxes, vias, wires, rings

# Device sizes from cell files: a dict of each X line's parameters and model
proc read_sizes {files} {
    set sizes [dict create]
    foreach file $files {
        set channel [open $file r]
        foreach line [split [read $channel] \n] {
            if {![regexp {^(X\S+)\s} $line -> name]} continue
            set words [split [regsub -all {\s+} [string trim $line] " "] " "]
            set entry [dict create]
            foreach word $words {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set entry [string tolower $key] $value
                } elseif {[string match sky130_* $word]} {
                    dict set entry model $word
                }
            }
            dict set sizes $name $entry
        }
        close $channel
    }
    return $sizes
}

proc size {device key} {
    global sizes
    if {![dict exists $sizes $device $key]} {
        error "no $key for $device in the cell files"
    }
    return [dict get $sizes $device $key]
}

# finger width of a device drawn in `parts` equal fingers
proc finger {device {parts {}}} {
    if {$parts eq {}} {
        set parts [size $device nf]
    }
    return [expr {[size $device w] / double($parts)}]
}

# shapes of a cell written to DEF.mag, in um, by layer
proc shapes_of {def} {
    writeall force $def
    set channel [open $def.mag r]
    set layer {}
    set shapes [dict create]
    # Magic writes a cell without the magscale line when its grid allows
    set unit 0.01
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]
        }
    }
    close $channel
    return $shapes
}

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

# every schematic device drawn in full: finger widths (resistor lengths) add up
proc drawn_in_full {} {
    global sizes drawn
    dict for {device entry} $sizes {
        if {![dict exists $drawn $device]} {
            error "$device is not drawn"
        }
        set total [tcl::mathop::+ {*}[dict get $drawn $device]]
        set want [expr {[dict exists $entry w] ? [dict get $entry w] : [dict get $entry l]}]
        if {abs($total - $want) > 0.002 * $want} {
            error "$device drawn at $total, cell file says $want"
        }
    }
}
