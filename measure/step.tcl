# Figures of the step bench from step.dat: duty overshoot and settle time after each input step
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deck.tcl]

# steps: times of the input steps (s), each run to the next step or the record's end;
# window: the settled stretch before each step and at the end; hold: the least in-band time
# at the end of each stretch. Returns a dict of lists, in the order step, output (outp, outn):
# overshoot_pct, settle_ns, and settled_pct (before the first step, then at each stretch's end).
proc step_figures {path steps window hold} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set differential [wave::difference $data inp inn]
    set ends [concat [lrange $steps 1 end] [lindex $times end]]
    set figures [dict create overshoot_pct {} settle_ns {} settled_pct {}]

    foreach name {outp outn} {
        set from [expr {[lindex $steps 0] - $window}]
        dict lappend figures settled_pct [wave::duty $times [wave::column $data $name] $half $from [lindex $steps 0]]
    }
    foreach step $steps end $ends {
        set before [wave::duty $times $differential 0.0 [expr {$step - $window}] $step]
        set after [wave::duty $times $differential 0.0 [expr {$end - $window}] $end]

        # Output cycles count from the first input rise of the new clock. An output
        # cycle that starts between the step and that rise still carries the old
        # input, once the delay is longer than the gap between the step and its
        # last input rise.
        set inputs [wave::cycles $times $differential 0.0 $step $end]
        if {![llength $inputs]} {
            error "no input cycle after the step at $step"
        }
        set first [lindex $inputs 0 0]
        foreach name {outp outn} {
            set values [wave::column $data $name]
            set final [wave::duty $times $values $half [expr {$end - $window}] $end]
            set duties [wave::cycle_duties $times $values $half $first $end]
            dict lappend figures overshoot_pct [wave::overshoot $duties $final [expr {$after - $before}]]
            dict lappend figures settle_ns [expr {1e9 * [wave::settle $duties $first 48.5 51.5 $hold]}]
            dict lappend figures settled_pct $final
        }
    }
    return $figures
}

# step times of the deck that made the record
proc step_times {deck} {
    set values [deck::values $deck {step_at back_at}]
    return [list [dict get $values step_at] [dict get $values back_at]]
}

# figures of a record of the step bench, or of the model run with its stimulus: 50 ns
# settled stretches, held in band for 30 ns at their ends
proc step_bench_figures {path deck} {
    return [step_figures $path [step_times $deck] 50e-9 30e-9]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set deck [file join [file dirname [file dirname [file normalize [info script]]]] benches step.sp]
    if {[catch {
        set figures [step_bench_figures [file join $::env(SIGNOFF_DIR) step.dat] $deck]
        foreach name {overshoot_pct settle_ns settled_pct} {
            foreach value [dict get $figures $name] {
                wave::emit $name $value
            }
        }
    } message]} {
        puts stderr "step: $message"
        exit 1
    }
}
