# Random jitter of the jitter bench, an estimate from .noise
source [file join [file dirname [info script]] wave.tcl]

namespace eval jitter {
    # The nodes of each output in path order: the bench's probe and the sense of its
    # edge when that output rises
    variable paths {
        outp {input 1 stage1 1 stage2 1 core_p 1 out_p 1}
        outn {input -1 stage1 -1 stage2 -1 core_n 1 out_n 1}
    }

    # Stages in path order, each between two nodes of the path, with the group of devices
    # that it owns
    variable stages {stage1_fs stage1 stage2_fs stage2 conv_fs converter outbuf_fs outbuf}

    # instances of the bench by group; the core is split by its own nets
    variable instances {rsp source rsn source xout outbuf xdut core}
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

# Low-frequency gain of a stage from wrdata files of the noise spectra at its output and
# its input, both taken at the same bias against the bench input. A spectrum over the
# input-referred one is the gain from the bench input, so their ratio at the first
# frequency (1 MHz) is the stage's DC gain.
proc jitter::stage_gain {output input} {
    set gains {}
    foreach path [list $output $input] {
        set data [wave::read $path]
        foreach name {onoise_spectrum inoise_spectrum} {
            if {![dict exists $data $name]} {
                error "jitter: $path has no $name"
            }
        }
        set onoise [lindex [dict get $data onoise_spectrum] 0]
        set inoise [lindex [dict get $data inoise_spectrum] 0]
        if {!($onoise > 0 && $inoise > 0 && $onoise < Inf && $inoise < Inf)} {
            error "jitter: $path gives a spectrum of $onoise over $inoise"
        }
        lappend gains [expr {$onoise / $inoise}]
    }
    return [expr {[lindex $gains 0] / [lindex $gains 1]}]
}

# Group of each device of the core from a netlist that holds dcc_core, extracted (flat,
# nets named after the schematic's instances) or schematic (dcc_buf and dcc_conv below
# it): a dict of the device's path under the core instance -> stage1, stage2 or
# converter. Stage 2 owns the devices on its tail and load nets (t2, top2).
proc jitter::core_groups {path} {
    if {![file readable $path]} {
        error "jitter: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # subcircuits: name -> list of {device nets model}
    set subcircuit {}
    foreach line [split [string tolower $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set subcircuit [lindex $fields 1]
            set devices($subcircuit) {}
        } elseif {$first eq ".ends"} {
            set subcircuit {}
        } elseif {$subcircuit ne {} && [string index $first 0] eq "x"} {
            set nets {}
            set model {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend nets $field
            }
            set model [lindex $nets end]
            lappend devices($subcircuit) [list $first [lrange $nets 0 end-1] $model]
        }
    }
    if {![info exists devices(dcc_core)]} {
        error "jitter: $path holds no dcc_core"
    }

    set groups [dict create]
    set pending {}
    foreach device $devices(dcc_core) {
        lassign $device name nets model
        if {$model eq "dcc_conv" || $model eq "dcc_buf"} {
            foreach inner $devices($model) {
                lassign $inner inner_name inner_nets
                set group converter
                if {$model eq "dcc_buf"} {
                    set group [expr {[llength [lsearch -all -inline -regexp $inner_nets {^(t2|top2)$}]] ? "stage2" : "stage1"}]
                }
                dict set groups $name.$inner_name $group
            }
            continue
        }
        if {[llength [lsearch -all -inline -glob $nets xconv_*]]} {
            dict set groups $name converter
        } elseif {[llength [lsearch -all -inline -regexp $nets {^xbuf_(t2|top2)$}]]} {
            dict set groups $name stage2
        } elseif {[llength [lsearch -all -inline -regexp $nets {^(xbuf_|inp$|inn$)}]]} {
            dict set groups $name stage1
        } else {
            lappend pending $device
        }
    }

    # Segments of a long resistor touch only their own nets: each takes the group of a
    # device that shares one of them.
    while {[llength $pending]} {
        set left {}
        foreach device $pending {
            lassign $device name nets
            set found {}
            foreach other $devices(dcc_core) {
                lassign $other other_name other_nets
                if {![dict exists $groups $other_name]} {
                    continue
                }
                foreach net $nets {
                    if {[string match net_* $net] && $net in $other_nets} {
                        set found [dict get $groups $other_name]
                    }
                }
            }
            if {$found eq {}} {
                lappend left $device
            } else {
                dict set groups $name $found
            }
        }
        if {[llength $left] == [llength $pending]} {
            break
        }
        set pending $left
    }

    # Devices on the core's ports alone (vfix's compensation, dummies) sit in stage 1.
    foreach device $pending {
        dict set groups [lindex $device 0] stage1
    }
    return $groups
}

# Group of one device as the noise summary names it (m.xdut.x1.msky130..., r.xdut.x0.x0.rbody,
# rsp): source, outbuf, stage1, stage2, converter, or shared for the reference's and the
# duty-error block's devices and the bench's vctl hold
proc jitter::group_of {device core} {
    variable instances
    set parts [split $device .]
    if {[llength $parts] == 1} {
        set top $device
    } else {
        set top [lindex $parts 1]
    }
    if {[string match xl* $top]} {
        return outbuf
    }
    if {![dict exists $instances $top]} {
        return shared
    }
    set group [dict get $instances $top]
    if {$group ne "core"} {
        return $group
    }
    foreach key [list [lindex $parts 2] [join [lrange $parts 2 3] .]] {
        if {[dict exists $core $key]} {
            return [dict get $core $key]
        }
    }
    error "jitter: $device is not in the core's netlist"
}

# Stage of each shared device along one path, from read_noise dicts at each stage's
# output in path order: the first stage whose output carries at least half of the
# device's largest input-referred noise, the stage whose input or load it moves
proc jitter::assign_shared {noises groups} {
    set result [dict create]
    dict for {device group} $groups {
        if {$group ne "shared"} {
            continue
        }
        set values [lmap noise $noises {
            expr {[dict exists $noise devices $device] ? [lindex [dict get $noise devices $device] 0] : 0.0}
        }]
        set largest [tcl::mathfunc::max {*}$values]
        set index 0
        foreach value $values {
            if {$value >= 0.5 * $largest} {
                break
            }
            incr index
        }
        dict set result $device $index
    }
    return $result
}

# Own rms output noise of one stage from its read_noise dict: the devices of its group and
# the shared devices assigned to its index
proc jitter::own_noise {noise groups shared group index} {
    set sum 0.0
    dict for {device values} [dict get $noise devices] {
        set mine [expr {[dict exists $groups $device] && [dict get $groups $device] eq $group}]
        if {[dict exists $shared $device] && [dict get $shared $device] == $index} {
            set mine 1
        }
        if {$mine} {
            set sum [expr {$sum + [lindex $values 1] ** 2}]
        }
    }
    return [expr {sqrt($sum)}]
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

# Jitter in s of each edge: each stage's own noise referred to its input (output noise
# over DC gain) and divided by the slope of that input at its crossing, and the root sum
# of squares of the terms: {total terms}
proc jitter::edge_jitter {noise gains slopes} {
    set terms {}
    set sum 0.0
    foreach own $noise gain $gains slope $slopes {
        if {!($slope > 0)} {
            error "jitter: a node crosses with slope $slope"
        }
        if {!($gain > 0)} {
            error "jitter: a stage has gain $gain"
        }
        set term [expr {$own / $gain / $slope}]
        lappend terms $term
        set sum [expr {$sum + $term ** 2}]
    }
    return [list [expr {sqrt($sum)}] $terms]
}

# the worst of a dict of edge name -> {total terms}: {name total terms}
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
    foreach node {input stage1 stage2 core_p core_n out_p out_n} {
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
    variable stages

    set slopes [wave::read [file join $folder slopes.dat]]
    check_balance [file join $folder balance.dat] $slopes [file join $folder run.log]
    set core [core_groups [file join $folder cells.spice]]

    set edges [dict create]
    set sources [dict create]
    dict for {output path} $paths {
        set nodes [lmap {node sense} $path {set node}]
        set noises {}
        set gains {}
        foreach node [lrange $nodes 1 end] {
            lappend noises [read_noise [file join $folder noise_$node.dat]]
            lappend gains [stage_gain [file join $folder spectrum_$node.dat] [file join $folder input_$node.dat]]
        }
        set groups [dict create]
        foreach noise $noises {
            foreach device [dict keys [dict get $noise devices]] {
                dict set groups $device [group_of $device $core]
            }
        }
        set shared [assign_shared $noises $groups]

        set own {}
        set index 0
        foreach {term group} $stages noise $noises {
            lappend own [own_noise $noise $groups $shared $group $index]
            incr index
        }
        set source [own_noise [lindex $noises 0] $groups {} source -1]

        dict for {edge edge_slopes} [path_slopes $slopes $path $from $to] {
            set inputs [lrange $edge_slopes 0 end-1]
            dict set edges "$output $edge" [edge_jitter $own $gains $inputs]
            dict set sources "$output $edge" [expr {$source / [lindex $gains 0] / [lindex $inputs 0]}]
        }
    }

    lassign [worst $edges] name total parts
    set result [dict create jitter_fs [expr {$total * 1e15}]]
    foreach {term group} $stages part $parts {
        dict set result $term [expr {$part * 1e15}]
    }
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
