# Known answers for the wiring table of the extracted core
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wires.tcl]
set cases [file join $root tests cases]

proc row {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {
            return $row
        }
    }
    error "no row for $net"
}

test wires-sum {each capacitor counts on both of its nets} -body {
    set sums [wires::sums [file join $cases wires_known.spice]]
    list [format %.2f [dict get $sums xbuf_s1p]] [format %.2f [dict get $sums xbuf_s1n]]
} -result {3.50 5.00}

test wires-units {attofarads and femtofarads read alike} -body {
    set sums [wires::sums [file join $cases wires_known.spice]]
    format %.2f [dict get $sums xconv_mirror_x]
} -result 1.00

test wires-budget {a net over its budget is flagged, its partner's share too} -body {
    set rows [wires::table [wires::sums [file join $cases wires_known.spice]]]
    lrange [row $rows bp] 5 6
} -result {0 0}

test wires-matched {within 1 fF counts as matched} -body {
    set rows [wires::table [wires::sums [file join $cases wires_known.spice]]]
    list [lrange [row $rows xconv_x] 5 6] [lrange [row $rows xconv_p] 5 6]
} -result {{1 1} {0 0}}

test wires-missing {a missing netlist fails} -body {
    wires::sums [file join $cases no_such_file.spice]
} -returnCodes error -match glob -result {no extracted netlist*}

test wires-garbled {a capacitor without a value fails} -body {
    wires::sums [file join $cases wires_garbled.spice]
} -returnCodes error -match glob -result {short capacitor line*}

test wires-no-net {a critical net missing from the netlist fails} -body {
    wires::table [wires::sums [file join $cases wires_no_net.spice]]
} -returnCodes error -result {net bn is not in the netlist}

cleanupTests
