# Boxes of a drawn cell's main layers, in um, for the layout plot (build/plots/layout_CELL_*.dat)

if {![info exists env(CELL)]} {
    puts stderr "boxes: name the cell in CELL"
    exit 1
}
set cell $env(CELL)
set gds [file normalize build/layout/$cell.gds]
set out [file normalize build/plots]
if {![file readable $gds]} {
    puts stderr "boxes: no $gds (make layout)"
    exit 1
}

# Magic stores a contact as one tile type, so each type is drawn on every layer that it joins.
set groups {
    nwell  {nwell}
    diff   {ndiff pdiff ndiffc pdiffc psubdiff nsubdiff psubdiffcont nsubdiffcont nmos pmos nmoslvt pmoslvt}
    poly   {poly polycont xpolycontact ppolyres nmos pmos nmoslvt pmoslvt}
    li     {locali ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact viali}
    met1   {metal1 viali via1}
    met2   {metal2 via1 via2}
    met3   {metal3 via2 via3}
    met4   {metal4 via3}
}

proc write_boxes {cell gds out groups} {
    # work in a folder of its own: gds read would pick up the .mag files of make layout
    set work [file join $out cells_$cell]
    file delete -force $work
    file mkdir $work
    cd $work
    gds read $gds
    load $cell
    flatten dcc_flat
    load dcc_flat

    # internal units to um, from the box of the flat cell in both
    select top cell
    lassign [box values] x1 y1 x2 y2
    units microns
    lassign [box values] u1 v1 u2 v2
    units internal
    set scale [expr {($u2 - $u1) / double($x2 - $x1)}]

    save dcc_flat
    set channel [open dcc_flat.mag r]
    set text [read $channel]
    close $channel

    set type {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> type]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend tiles($type) [lmap v [list $a $b $c $d] {format %.3f [expr {$v * $scale}]}]
        }
    }

    foreach {group types} $groups {
        set channel [open [file join $out layout_${cell}_$group.dat] w]
        set count 0
        foreach type $types {
            if {[info exists tiles($type)]} {
                foreach tile $tiles($type) {
                    puts $channel [join $tile " "]
                    incr count
                }
            }
        }
        close $channel
        puts "boxes: $cell $group $count"
    }
}

if {[catch {write_boxes $cell $gds $out $groups} message]} {
    puts stderr "boxes: $message"
    exit 1
}
quit -noprompt
