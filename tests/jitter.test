# Known answers for the jitter bench's measurement
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure jitter.tcl]
set cases [file join $root tests cases]

# data dict of a record sampled every 1 ps: trapezoid waves of a 2 ns clock, each
# {name level_low level_high edge delay sense}, ramps centred on their crossing
proc clock_record {stop waves} {
    set times {}
    for {set i 0} {$i * 1e-12 <= $stop} {incr i} {
        lappend times [expr {$i * 1e-12}]
    }
    set data [dict create time $times]
    foreach wave $waves {
        lassign $wave name low high edge delay sense
        set values {}
        foreach t $times {
            set x [expr {fmod($t - $delay + 10 * 2e-9, 2e-9)}]
            # rises at x = 0, falls at x = 1 ns, crossing mid-ramp
            set up [expr {min(1.0, max(0.0, 0.5 + $x / $edge))}]
            set down [expr {min(1.0, max(0.0, 0.5 - ($x - 1e-9) / $edge))}]
            set back [expr {min(1.0, max(0.0, 0.5 + ($x - 2e-9) / $edge))}]
            set u [expr {$x < 0.5e-9 ? max($up, $back) : ($x < 1.5e-9 ? min($up, $down) : max($down, $back))}]
            if {$sense < 0} {
                set u [expr {1.0 - $u}]
            }
            lappend values [expr {$low + ($high - $low) * $u}]
        }
        dict set data $name $values
    }
    return $data
}

# noise files
test noise-known {device totals parsed, generators left out, both name forms} -body {
    set noise [jitter::read_noise [file join $cases jitter_noise_known.dat]]
    list [dict get $noise total] [lsort [dict keys [dict get $noise devices]]] \
        [dict get $noise devices m.x1.mn] [dict get $noise devices r.x2.rbody]
} -result {5.0e-2 {m.x1.mn r.x2.rbody rsp} {3.0e-3 3.0e-2} {4.0e-3 4.0e-2}}

test noise-missing {a missing noise file fails} -body {
    jitter::read_noise [file join $cases jitter_noise_absent.dat]
} -returnCodes error -match glob -result {*cannot read*}

test noise-garbled {a garbled noise file fails} -body {
    jitter::read_noise [file join $cases jitter_noise_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test noise-no-total {a noise file without its total fails} -body {
    jitter::read_noise [file join $cases jitter_noise_no_total.dat]
} -returnCodes error -match glob -result {*no onoise_total*}

test noise-nan {a device noise that is not a number fails} -body {
    jitter::read_noise [file join $cases jitter_noise_nan.dat]
} -returnCodes error -match glob -result {*as nan*}

# the noise that a node adds
test own-known {upstream devices left out, the source set apart} -body {
    set noise [dict create total 0.05 devices {up {1e-3 0.03} here {2e-3 0.04} rsp {1e-3 0.01}}]
    set previous [dict create total 0.01 devices {up {0.9e-3 0.001} here {1e-6 0.0001} rsp {0.1e-3 0.001}}]
    lmap value [jitter::own_noise $noise $previous {rsp}] {format %.4f $value}
} -result {0.0400 0.0500 0.0100}

test own-first {at the first node every device counts} -body {
    set noise [dict create total 0.05 devices {up {1e-3 0.03} here {2e-3 0.04}}]
    lmap value [jitter::own_noise $noise {} {}] {format %.4f $value}
} -result {0.0500 0.0500 0.0000}

# slopes along a path
set record [clock_record 14e-9 {
    {a -0.2 0.2 50e-12 1.0e-9 1}
    {b -0.9 0.9 100e-12 1.2e-9 -1}
}]

test slopes-known {0.4 V in 50 ps and 1.8 V in 100 ps, both edges} -body {
    set slopes [jitter::path_slopes $record {a -1 b 1} 4e-9 14e-9]
    dict map {edge values} $slopes {lmap v $values {format %.2f [expr {$v / 1e9}]}}
} -result {rise {8.00 18.00} fall {8.00 18.00}}

test slopes-swapped {a path with a swapped sense fails} -body {
    jitter::path_slopes $record {a 1 b 1} 4e-9 14e-9
} -returnCodes error -match glob -result {*sense or edge swapped*}

test slopes-still {an output that does not switch fails} -body {
    dict set still b [lrepeat [llength [dict get $record time]] 0.5]
    dict set still time [dict get $record time]
    dict set still a [dict get $record a]
    jitter::path_slopes $still {a 1 b -1} 4e-9 14e-9
} -returnCodes error -match glob -result {*does not switch*}

# jitter of an edge and the worst edge
test edge-known {own noise over slope, root sum of squares, and the bound} -body {
    lassign [jitter::edge_jitter {{1e-3 2e-3} {2e-3 2e-3}} {1e9 1e9}] total terms bound
    list [format %.4f [expr {$total * 1e12}]] [lmap t $terms {format %.1f [expr {$t * 1e12}]}] \
        [format %.4f [expr {$bound * 1e12}]]
} -result {2.2361 {1.0 2.0} 2.8284}

test edge-flat {a node with no slope fails} -body {
    jitter::edge_jitter {{1e-3 2e-3}} {0.0}
} -returnCodes error -match glob -result {*slope*}

test worst-first {the larger edge wins when it comes first} -body {
    lindex [jitter::worst {{outp rise} {3e-12 {} 4e-12} {outp fall} {2e-12 {} 5e-12}}] 0
} -result {outp rise}

test worst-second {the larger edge wins when it comes second} -body {
    lindex [jitter::worst {{outp rise} {2e-12 {} 5e-12} {outp fall} {3e-12 {} 4e-12}}] 0
} -result {outp fall}

# balance point
set nodes {stage1 stage2 branch p p_bar core_p core_n out_p out_n}
proc held_record {nodes shift} {
    set start [wave::read [file join $::cases jitter_balance.dat]]
    set data [dict create time {0 1e-9 2e-9}]
    foreach node $nodes {
        set value [lindex [dict get $start $node] 0]
        if {$node eq "out_p"} {
            set value [expr {$value + $shift}]
        }
        dict set data $node [list $value $value $value]
    }
    return $data
}

test balance-held {a balance that holds passes} -body {
    format %.4f [jitter::check_balance [file join $cases jitter_balance.dat] \
        [held_record $nodes 0.001] [file join $cases jitter_log_clean.log]]
} -result 0.0010

test balance-drifts {a node that leaves the balance fails} -body {
    jitter::check_balance [file join $cases jitter_balance.dat] \
        [held_record $nodes 0.02] [file join $cases jitter_log_clean.log]
} -returnCodes error -match glob -result {*off the balance point*}

test balance-fallback {a transient operating point fails} -body {
    jitter::check_balance [file join $cases jitter_balance.dat] \
        [held_record $nodes 0.0] [file join $cases jitter_log_fallback.log]
} -returnCodes error -match glob -result {*fell back*}

test balance-no-log {a missing log fails} -body {
    jitter::check_balance [file join $cases jitter_balance.dat] \
        [held_record $nodes 0.0] [file join $cases jitter_absent.log]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
