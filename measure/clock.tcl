# Figures of the clock bench from clock.dat in the run folder
source [file join [file dirname [info script]] wave.tcl]

proc clock_figures {path window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set supply [lindex [wave::column $data vsup] end]
    set half [expr {$supply / 2.0}]
    set to [lindex $times end]
    set from [expr {$to - $window}]

    set differential [wave::difference $data inp inn]
    set outputs [dict create outp [wave::column $data outp] outn [wave::column $data outn]]

    # settled duty and swing, each output
    # An output that stops switching reads 0 or 100 % and has no delay or edge: its duty
    # and swing fail the run, so its missing delay and edge figures pass nothing.
    set duties {}
    set switching {}
    dict for {name values} $outputs {
        lassign [wave::output_duty $times $values $half $from $to] duty switches
        if {$switches} {
            lappend switching $name
        } else {
            puts stderr "clock: $name does not switch in the last [expr {$window * 1e9}] ns"
        }
        lappend duties $duty
        wave::emit duty_pct $duty
        lassign [wave::extremes $times $values $from $to] low high
        wave::emit swing_pct [expr {100.0 * ($high - $low) / $supply}]
    }

    # duty error common to both outputs, which the loop cannot see
    wave::emit common_pct [expr {[tcl::mathop::+ {*}$duties] / 2.0 - 50.0}]

    # delay from the input's zero crossing, both edges of both outputs, and their mean,
    # which moves with the pulse's centre
    set sense [dict create outp 1 outn -1]
    set all {}
    foreach name $switching {
        set values [dict get $outputs $name]
        foreach delay [wave::delays $times $differential 0.0 $values $half [dict get $sense $name] $from $to] {
            wave::emit tpd_ps [expr {$delay * 1e12}]
            lappend all $delay
        }
    }
    if {[llength $all]} {
        wave::emit centre_ps [expr {[wave::mean $all] * 1e12}]
    }

    # 20-80 % edges
    set low [expr {0.2 * $supply}]
    set high [expr {0.8 * $supply}]
    foreach name $switching {
        foreach edge [wave::transitions $times [dict get $outputs $name] $low $high $from $to] {
            wave::emit trf_ps [expr {$edge * 1e12}]
        }
    }

    # supply current over whole input cycles
    set cycles [wave::cycles $times $differential 0.0 $from $to]
    if {![llength $cycles]} {
        error "clock: no whole input cycle in the last [expr {$window * 1e9}] ns"
    }
    set start [lindex $cycles 0 0]
    set stop [lindex $cycles end 2]
    wave::emit idd_ma [expr {1e3 * [wave::average $times [wave::column $data isup] $start $stop]}]

    # informative: control voltages and the lowest tail voltages
    set settled [dict create]
    foreach name [dict keys $data] {
        if {[string match info_* $name]} {
            set value [wave::average $times [dict get $data $name] $start $stop]
            dict set settled [string range $name 5 end] $value
            wave::emit [string range $name 5 end]_v $value
        } elseif {[string match tail_* $name]} {
            lassign [wave::extremes $times [dict get $data $name] $from $to] low
            wave::emit ${name}_min_v $low
        }
    }
    return $settled
}

# Control window: where phase A's DC shift moves at least half as fast with vctl as at its
# steepest, from the balanced sweep in window.dat; its edges and the settled vctl's distance
# to the nearer one
proc window_figures {path control} {
    set data [wave::read $path]
    lassign [control_window [wave::column $data control] [wave::column $data shift]] low high
    wave::emit window_low_v $low
    wave::emit window_high_v $high
    wave::emit reserve_mv [expr {1e3 * min($control - $low, $high - $control)}]
}

# edges of the window of a sweep of phase shift against control: slope by central
# differences, each edge interpolated where the slope falls through half its peak
proc control_window {controls shifts} {
    set count [llength $controls]
    if {$count < 5} {
        error "window: a sweep of $count points"
    }
    set slopes {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set dx [expr {[lindex $controls $i+1] - [lindex $controls $i-1]}]
        lappend slopes [expr {abs([lindex $shifts $i+1] - [lindex $shifts $i-1]) / $dx}]
    }
    set inner [lrange $controls 1 end-1]
    set peak 0.0
    set top 0
    foreach slope $slopes index [lsearch -all $slopes *] {
        if {$slope > $peak} {
            set peak $slope
            set top $index
        }
    }
    set half [expr {$peak / 2.0}]
    set edges {}
    foreach step {-1 1} {
        set edge {}
        for {set i $top} {$i + $step >= 0 && $i + $step < [llength $slopes]} {incr i $step} {
            set a [lindex $slopes $i]
            set b [lindex $slopes $i+$step]
            if {$b < $half} {
                set xa [lindex $inner $i]
                set xb [lindex $inner $i+$step]
                set edge [expr {$xa + ($xb - $xa) * ($a - $half) / ($a - $b)}]
                break
            }
        }
        if {$edge eq {}} {
            error "window: the slope stays above half its peak to the sweep's end"
        }
        lappend edges $edge
    }
    return $edges
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {
        set settled [clock_figures [file join $::env(SIGNOFF_DIR) clock.dat] 50e-9]
        window_figures [file join $::env(SIGNOFF_DIR) window.dat] [dict get $settled vctl]
    } message]} {
        puts stderr "clock: $message"
        exit 1
    }
}
