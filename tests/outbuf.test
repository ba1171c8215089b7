# Known answers for the output buffer bench's measurement
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure outbuf_edges.tcl]
set cases [file join $root tests cases]

proc rounded {figures} {
    dict map {name values} $figures {lmap v $values {format %.1f $v}}
}

# outp: rise 60 ps and fall 48 ps (20-80 %), 150 and 180 ps after ip; outn the other
# way round, 48 and 60 ps, 140 and 170 ps after in; inputs 30 ps
test outbuf-known {edges, delays and input edges of a known record} -body {
    rounded [outbuf_edges [file join $cases outbuf_run outbuf_edges.dat] 4e-9]
} -result {edges {60.0 48.0 48.0 60.0} delays {150.0 180.0 140.0 170.0} inputs {30.0 30.0 30.0 30.0}}

test outbuf-window {a shorter window reads the same edges} -body {
    dict get [rounded [outbuf_edges [file join $cases outbuf_run outbuf_edges.dat] 2e-9]] edges
} -result {60.0 48.0 48.0 60.0}

test outbuf-swapped {outputs swapped: each output is half a period off its input and fails} -body {
    outbuf_edges [file join $cases outbuf_swapped.dat] 4e-9
} -returnCodes error -match glob -result {*outp follows ip by 1140 ps*phase swapped*}

test outbuf-missing {a missing record fails} -body {
    outbuf_edges [file join $cases no_such_file.dat] 4e-9
} -returnCodes error -match glob -result {*cannot read*}

test outbuf-garbled {a garbled record fails} -body {
    outbuf_edges [file join $cases garbled.dat] 4e-9
} -returnCodes error -match glob -result {*not a number*}

test outbuf-no-output {a record without the probed nets fails} -body {
    outbuf_edges [file join $cases two_rows.dat] 4e-9
} -returnCodes error -match glob -result {*no vector*}

# the post script in a run folder: every edge under trf_ps, in order
test outbuf-post {the post script prints the four edges under trf_ps} -body {
    set lines [split [exec env SIGNOFF_DIR=[file join $cases outbuf_run] \
        [info nameofexecutable] [file join $root measure outbuf_edges.tcl]] \n]
    lmap line [lsearch -all -inline $lines trf_ps*] {regsub {(\.\d)\d*} $line {\1}}
} -result {{trf_ps = 60} {trf_ps = 48} {trf_ps = 48} {trf_ps = 60}}

test outbuf-post-missing {the post script fails in a run folder with no record} -body {
    exec env SIGNOFF_DIR=[file join $cases no_such_folder] \
        [info nameofexecutable] [file join $root measure outbuf_edges.tcl]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
