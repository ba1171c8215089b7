# Wiring capacitance of the core's critical nets, from the extracted netlist

namespace eval wires {
    # net, partner, budget in fF (Architecture, delay table)
    variable critical {
        xbuf_s1p xbuf_s1n 8
        bp bn 5
        xconv_x xconv_y 8
        xconv_p xconv_p_bar 7
        xconv_mirror_x xconv_mirror_y 5
        op on 4
    }
}

# SPICE value with an optional scale suffix, in farads
proc wires::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        error "not a value: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# sum of the capacitors on each net, in fF
proc wires::sums {file} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set sums [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "short capacitor line: $line"
        }
        lassign $words name a b text
        set femto [expr {[value $text] * 1e15}]
        foreach net [list $a $b] {
            if {![dict exists $sums $net]} {
                dict set sums $net 0.0
            }
            dict set sums $net [expr {[dict get $sums $net] + $femto}]
        }
        incr count
    }
    if {$count == 0} {
        error "no capacitors in $file"
    }
    return $sums
}

# one row a critical net: net, fF, budget, partner, partner fF, within budget, matched
proc wires::table {sums} {
    variable critical
    set rows {}
    foreach {net partner budget} $critical {
        foreach name [list $net $partner] {
            if {![dict exists $sums $name]} {
                error "net $name is not in the netlist"
            }
        }
        set own [dict get $sums $net]
        set other [dict get $sums $partner]
        set larger [expr {max($own, $other)}]
        set allowed [expr {max(1.0, 0.1 * $larger)}]
        lappend rows [list $net $own $budget $partner $other \
            [expr {max($own, $other) <= $budget}] [expr {abs($own - $other) <= $allowed}]]
    }
    return $rows
}

proc wires::report {file} {
    puts [format "%-16s %7s %7s   %-16s %7s  %s" net fF budget partner fF result]
    foreach row [table [sums $file]] {
        lassign $row net own budget partner other within matched
        set result [expr {$within ? "within budget" : "over budget"}]
        append result [expr {$matched ? ", matched" : ", unmatched"}]
        puts [format "%-16s %7.2f %7.1f   %-16s %7.2f  %s" $net $own $budget $partner $other $result]
    }
}

if {[info script] eq $::argv0} {
    set file [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted/dcc_core.spice"}]
    if {[catch {wires::report $file} message]} {
        puts stderr "wires: $message"
        exit 1
    }
}
