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

# stage gain and device groups
test gain-known {20x at the output over 4x at the input, read at the first frequency} -body {
    format %.3f [jitter::stage_gain [file join $cases jitter_spectrum_output.dat] [file join $cases jitter_spectrum_input.dat]]
} -result 500.000

test gain-missing {a spectrum file without its spectra fails} -body {
    jitter::stage_gain [file join $cases jitter_noise_known.dat] [file join $cases jitter_spectrum_input.dat]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test groups-extracted {stages of a flat core from its nets, resistor segments and port devices too} -body {
    set core [jitter::core_groups [file join $cases jitter_core_extracted.spice]]
    lmap name {x0 x1 x2 x3 x4 x5 x6 x7} {dict get $core $name}
} -result {stage1 stage1 converter stage2 stage2 stage1 stage1 converter}

test groups-schematic {stages of a schematic core from its instances} -body {
    set core [jitter::core_groups [file join $cases jitter_core_schematic.spice]]
    lmap name {xbuf.xm1 xbuf.xm14 xbuf.xrl3 xconv.xmtail} {dict get $core $name}
} -result {stage1 stage2 stage2 converter}

test group-names {devices as the noise summary names them} -body {
    set core [dict create x3 stage2 xbuf.xm1 stage1]
    lmap device {m.xdut.x3.msky130_fd_pr__nfet_01v8 m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt
        r.xout.xr1.x0.rbody m.xlp1.x7.msky130_fd_pr__pfet_01v8_hvt m.xerr.xm1.msky130_fd_pr__nfet_01v8_lvt
        r.xref.xrb.x0.rbody rsp rhold} {jitter::group_of $device $core}
} -result {stage2 stage1 outbuf outbuf shared shared source shared}

test group-unknown {a core device missing from the netlist fails} -body {
    jitter::group_of m.xdut.x99.msky130_fd_pr__nfet_01v8 [dict create x3 stage2]
} -returnCodes error -match glob -result {*not in the core*}

# own noise of a stage
set noises [list \
    [dict create total 0.02 devices {a {1e-3 0.010} tie {1e-6 0.001} avg {1e-7 0.0001}}] \
    [dict create total 0.03 devices {a {1e-3 0.020} b {2e-3 0.020} tie {1.1e-6 0.002} avg {1e-7 0.0002}}] \
    [dict create total 0.04 devices {a {1e-3 0.030} b {2e-3 0.030} tie {1.2e-6 0.003} avg {3e-6 0.03}}]]
set groups [dict create a stage1 b stage2 tie shared avg shared]

test assign-first {a shared device counts at the first stage that carries half its largest noise} -body {
    jitter::assign_shared $noises $groups
} -result {tie 0 avg 2}

test own-known {the group's devices and the shared ones assigned to the stage, root sum of squares} -body {
    set shared [jitter::assign_shared $noises $groups]
    list [format %.5f [jitter::own_noise [lindex $noises 0] $groups $shared stage1 0]] \
        [format %.5f [jitter::own_noise [lindex $noises 1] $groups $shared stage2 1]] \
        [format %.5f [jitter::own_noise [lindex $noises 2] $groups $shared outbuf 2]]
} -result {0.01005 0.02000 0.03000}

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
test edge-known {own noise over gain over the input slope, root sum of squares} -body {
    lassign [jitter::edge_jitter {2e-3 8e-3} {2.0 4.0} {1e9 2e9}] total terms
    list [format %.4f [expr {$total * 1e12}]] [lmap t $terms {format %.1f [expr {$t * 1e12}]}]
} -result {1.4142 {1.0 1.0}}

test edge-flat {a node with no slope fails} -body {
    jitter::edge_jitter {1e-3} {1.0} {0.0}
} -returnCodes error -match glob -result {*slope*}

test edge-no-gain {a stage with no gain fails} -body {
    jitter::edge_jitter {1e-3} {0.0} {1e9}
} -returnCodes error -match glob -result {*gain*}

test worst-first {the larger edge wins when it comes first} -body {
    lindex [jitter::worst {{outp rise} {3e-12 {}} {outp fall} {2e-12 {}}}] 0
} -result {outp rise}

test worst-second {the larger edge wins when it comes second} -body {
    lindex [jitter::worst {{outp rise} {2e-12 {}} {outp fall} {3e-12 {}}}] 0
} -result {outp fall}

# balance point
set nodes {input stage1 stage2 core_p core_n out_p out_n}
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
