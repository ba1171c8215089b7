# Figures of the enable bench from enable.dat in the run folder
source [file join [file dirname [info script]] wave.tcl]

# delay: how long after en falls the tie is read; window: settled duty at the end
proc enable_figures {path delay window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set supply [lindex [wave::column $data vsup] end]
    set half [expr {$supply / 2.0}]

    # en falls once, then rises and stays high to the end
    set fall {}
    set rise {}
    foreach crossing [wave::crossings $times [wave::column $data en] $half] {
        lassign $crossing t direction
        if {$fall eq {}} {
            if {$direction == -1} {
                set fall $t
            }
        } elseif {$rise eq {}} {
            set rise $t
        } else {
            error "en falls again at $t after rising at $rise"
        }
    }
    if {$fall eq {}} {
        error "en never falls"
    }
    if {$rise eq {}} {
        error "en does not rise again after falling at $fall"
    }

    # tie of vctl to vfix with the loop open
    set reading [expr {$fall + $delay}]
    if {$reading > $rise} {
        error "en rises [expr {($rise - $fall) * 1e9}] ns after falling, before the tie is read"
    }
    set difference [wave::difference $data vctl vfix]
    wave::emit gap_mv [expr {1e3 * abs([wave::value_at $times $difference $fall])}]
    wave::emit tie_mv [expr {1e3 * abs([wave::value_at $times $difference $reading])}]

    # settled duty once the loop is closed again
    set to [lindex $times end]
    set from [expr {$to - $window}]
    if {$from < $rise} {
        error "the duty window starts before en rises again"
    }
    foreach name {outp outn} {
        lassign [wave::output_duty $times [wave::column $data $name] $half $from $to] duty switches
        if {!$switches} {
            puts stderr "enable: $name does not switch in the last [expr {$window * 1e9}] ns"
        }
        wave::emit duty_pct $duty
    }

    # Closing the loop: no cycle after the rise may stray further from 50 % than any
    # loop-open cycle did over the window before it.
    if {$rise - $window < $fall} {
        error "the loop-open window before the rise starts before en falls"
    }
    set open 0.0
    set closing 0.0
    foreach name {outp outn} {
        set values [wave::column $data $name]
        foreach {from_time to_time figure} [list [expr {$rise - $window}] $rise open $rise $to closing] {
            set cycles [wave::cycle_duties $times $values $half $from_time $to_time]
            if {![llength $cycles]} {
                error "$name has no complete cycle between [expr {$from_time * 1e9}] and [expr {$to_time * 1e9}] ns"
            }
            foreach cycle $cycles {
                set $figure [expr {max([set $figure], abs([lindex $cycle 1] - 50.0))}]
            }
        }
    }
    wave::emit open_pts $open
    wave::emit closing_pts $closing
    wave::emit excess_pts [expr {$closing - $open}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {enable_figures [file join $::env(SIGNOFF_DIR) enable.dat] 100e-9 50e-9} message]} {
        puts stderr "enable: $message"
        exit 1
    }
}
