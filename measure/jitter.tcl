# Random jitter of the jitter bench, an estimate from .noise
source [file join [file dirname [info script]] wave.tcl]

namespace eval jitter {
    # The stages of each output in path order: the bench's probe and the sense of its
    # edge when that output rises
    variable paths {
        outp {stage1 1 stage2 1 branch 1 p -1 core_p 1 out_p 1}
        outn {stage1 -1 stage2 -1 branch -1 p_bar -1 core_n 1 out_n 1}
    }
    variable terms {stage1_fs stage2_fs conv_xy_fs conv_p_fs conv_out_fs outbuf_fs}

    # the 50 ohm source resistors, whose noise is the driver's
    variable source {rsp rsn}
}

# Integrated noise of one .noise run (ngspice's noise2 plot written with wrdata):
# a dict with total, the rms output noise in V, and devices, a dict of each device's
# {input output} rms noise. A device's generators (.id, _thermal ...) are left out,
# since their device's total holds them. ngspice joins MOS names with dots and
# resistor names with underscores.
proc jitter::read_noise {path} {
    set data [wave::read $path]
    if {![dict exists $data onoise_total]} {
        error "jitter: $path holds no onoise_total"
    }
    set names [dict keys $data]
    set devices [dict create]
    foreach name $names {
        if {![regexp {^onoise_total[._](.+)$} $name -> device]} {
            continue
        }
        set generator 0
        foreach separator {. _} {
            set parent [string range $name 0 [expr {[string last $separator $name] - 1}]]
            if {$parent ne "onoise_total" && $parent in $names} {
                set generator 1
            }
        }
        if {$generator} {
            continue
        }
        set separator [string index $name [string length onoise_total]]
        set values {}
        foreach kind {inoise_total onoise_total} {
            set key $kind$separator$device
            if {![dict exists $data $key]} {
                error "jitter: $path has no $key"
            }
            set value [lindex [dict get $data $key] 0]
            if {!($value >= 0 && $value < Inf)} {
                error "jitter: $path gives $key as $value"
            }
            lappend values $value
        }
        dict set devices $device $values
    }
    if {![dict size $devices]} {
        error "jitter: $path lists no device"
    }
    set total [lindex [dict get $data onoise_total] 0]
    if {!($total > 0 && $total < Inf)} {
        error "jitter: $path gives the total noise as $total"
    }
    return [dict create total $total devices $devices]
}

# Noise that one node adds, from read_noise dicts of the node and of the node before it
# at the same bias (none for the first node): {own total outside}, rms voltages. A
# device's input-referred noise is the same at both nodes when it enters before the
# node before, and next to nothing there when it enters at this stage, so a device
# counts here when it reads less than half as much at the node before. The excluded
# devices' share goes to outside.
proc jitter::own_noise {noise previous excluded} {
    set own 0.0
    set outside 0.0
    dict for {device values} [dict get $noise devices] {
        lassign $values input output
        if {[llength $previous] && [dict exists $previous devices $device]} {
            if {[lindex [dict get $previous devices $device] 0] >= 0.5 * $input} {
                continue
            }
        }
        if {$device in $excluded} {
            set outside [expr {$outside + $output ** 2}]
        } else {
            set own [expr {$own + $output ** 2}]
        }
    }
    return [list [expr {sqrt($own)}] [dict get $noise total] [expr {sqrt($outside)}]]
}

# crossings of a level with the slope between the two samples around each: {time direction slope}
proc jitter::crossings {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 >= $level && $v1 < $level)} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set direction [expr {$v1 > $v0 ? 1 : -1}]
            lappend result [list [expr {$t0 + ($level - $v0) / $slope}] $direction [expr {abs($slope)}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Mean slope in V/s of each node of a path at its crossing, for the output's rising
# and falling edges inside the window: a dict rise|fall -> slopes in path order. Each
# output edge is traced back node by node to the nearest crossing of the expected
# sense within a quarter period. An edge with none has a sense or an edge swapped, so
# it fails.
proc jitter::path_slopes {data path from to} {
    set times [wave::column $data [lindex [dict keys $data] 0]]
    set nodes {}
    set senses {}
    foreach {node sense} $path {
        lappend nodes $node
        lappend senses $sense
        set found($node) [crossings $times [wave::column $data $node] 0.0]
    }
    set output [lindex $nodes end]
    set edges $found($output)
    if {[llength $edges] < 3} {
        error "jitter: $output does not switch"
    }
    set quarter [expr {([lindex $edges end 0] - [lindex $edges 0 0]) / ([llength $edges] - 1) / 2.0}]

    foreach edge {rise fall} {
        set sums($edge) [lrepeat [llength $nodes] 0.0]
        set counts($edge) 0
    }
    foreach crossing $edges {
        lassign $crossing time direction
        if {$time < $from || $time > $to} {
            continue
        }
        set edge [expr {$direction > 0 ? "rise" : "fall"}]
        set slopes {}
        set reference $time
        for {set index [expr {[llength $nodes] - 1}]} {$index >= 0} {incr index -1} {
            set node [lindex $nodes $index]
            set wanted [expr {[lindex $senses $index] * $direction}]
            set nearest {}
            foreach candidate $found($node) {
                lassign $candidate t d slope
                if {$d == $wanted && abs($t - $reference) < $quarter} {
                    set nearest [list $t $slope]
                }
            }
            if {![llength $nearest]} {
                error "jitter: no $node edge near the $output $edge at [format %.4g $time] s: sense or edge swapped"
            }
            lassign $nearest reference slope
            set slopes [linsert $slopes 0 $slope]
        }
        set sums($edge) [lmap sum $sums($edge) slope $slopes {expr {$sum + $slope}}]
        incr counts($edge)
    }

    set result [dict create]
    foreach edge {rise fall} {
        if {!$counts($edge)} {
            error "jitter: no $output $edge between $from and $to"
        }
        dict set result $edge [lmap sum $sums($edge) {expr {$sum / $counts($edge)}}]
    }
    return $result
}

# Jitter in s of each edge from the noise of its nodes and their slopes: a list of
# {total terms bound}. The terms are each node's own noise over its slope, the total
# their root sum of squares, and the bound the same sum taken with the whole noise at
# each node, which counts the noise from before a node again.
proc jitter::edge_jitter {noise slopes} {
    set terms {}
    set own 0.0
    set whole 0.0
    foreach pair $noise slope $slopes {
        lassign $pair mine total
        if {!($slope > 0)} {
            error "jitter: a node crosses with slope $slope"
        }
        lappend terms [expr {$mine / $slope}]
        set own [expr {$own + ($mine / $slope) ** 2}]
        set whole [expr {$whole + ($total / $slope) ** 2}]
    }
    return [list [expr {sqrt($own)}] $terms [expr {sqrt($whole)}]]
}

# the worst of a dict of edge name -> {total terms bound}: {name total terms bound}
proc jitter::worst {edges} {
    set name {}
    set largest -Inf
    dict for {edge figures} $edges {
        if {[lindex $figures 0] > $largest} {
            set largest [lindex $figures 0]
            set name $edge
        }
    }
    if {$name eq {}} {
        error "jitter: no edge to judge"
    }
    return [list $name {*}[dict get $edges $name]]
}

# The balance point that .noise starts from must be a true one. ngspice takes a
# transient one when the operating point fails, which can leave a latch at its
# metastable point, so its note fails the run, and a node that drifts more than 5 mV
# before the clock starts (1.9 ns) means the balance was not held.
proc jitter::check_balance {balance slopes log} {
    if {![file readable $log]} {
        error "jitter: cannot read $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string first "Transient op started" $text] >= 0} {
        error "jitter: the operating point fell back to a transient one"
    }

    set start [wave::read $balance]
    set times [wave::column $slopes [lindex [dict keys $slopes] 0]]
    set drift 0.0
    foreach node {stage1 stage2 branch p p_bar core_p core_n out_p out_n} {
        set held [wave::value_at $times [wave::column $slopes $node] 1.9e-9]
        set drift [expr {max($drift, abs($held - [lindex [wave::column $start $node] 0]))}]
    }
    if {$drift > 5e-3} {
        error "jitter: a node moves [format %.1f [expr {$drift * 1e3}]] mV off the balance point before the clock"
    }
    return $drift
}

# every figure of a run folder: a dict of name -> value in fs
proc jitter::figures {folder from to} {
    variable paths
    variable terms
    variable source

    set slopes [wave::read [file join $folder slopes.dat]]
    check_balance [file join $folder balance.dat] $slopes [file join $folder run.log]

    set edges [dict create]
    set sources [dict create]
    dict for {output path} $paths {
        set noise {}
        foreach {node sense} $path {
            set previous {}
            if {[llength $noise]} {
                set previous [read_noise [file join $folder previous_$node.dat]]
            }
            lappend noise [own_noise [read_noise [file join $folder noise_$node.dat]] $previous $source]
        }
        set outside [lindex $noise 0 2]
        dict for {edge edge_slopes} [path_slopes $slopes $path $from $to] {
            dict set edges "$output $edge" [edge_jitter $noise $edge_slopes]
            dict set sources "$output $edge" [expr {$outside / [lindex $edge_slopes 0]}]
        }
    }

    lassign [worst $edges] name total parts bound
    set result [dict create jitter_fs [expr {$total * 1e15}]]
    foreach term $terms part $parts {
        dict set result $term [expr {$part * 1e15}]
    }
    dict set result bound_fs [expr {$bound * 1e15}]
    dict set result source_fs [expr {[dict get $sources $name] * 1e15}]
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {jitter::figures $::env(SIGNOFF_DIR) 8e-9 14e-9} figures]} {
        puts stderr "jitter: $figures"
        exit 1
    }
    dict for {name value} $figures {
        wave::emit $name $value
    }
}
