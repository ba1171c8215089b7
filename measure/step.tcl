# Figures of the step bench from step.dat: duty overshoot after each input step
source [file join [file dirname [info script]] wave.tcl]

# steps: times of the input steps (s), each run to the next step or the record's end
proc step_figures {path steps window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set differential [wave::difference $data inp inn]
    set ends [concat [lrange $steps 1 end] [lindex $times end]]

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
            wave::emit overshoot_pct [wave::overshoot $duties $final [expr {$after - $before}]]
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {step_figures [file join $::env(SIGNOFF_DIR) step.dat] {400e-9 700e-9} 50e-9} message]} {
        puts stderr "step: $message"
        exit 1
    }
}
