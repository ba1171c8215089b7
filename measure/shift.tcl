# Figures of the shift bench: stage-1 DC shift each way, and its input-referred reach
source [file join [file dirname [info script]] wave.tcl]

# shift_a.dat / shift_b.dat: one operating point each (vectors a, b, vctl, vfix)
# reach_a.dat / reach_b.dat: input sweep (vid, out = stage-2 differential output)
proc shift_figures {folder} {
    foreach state {a b} {
        set point [wave::read [file join $folder shift_$state.dat]]
        set shift($state) [expr {[lindex [wave::column $point a] 0] - [lindex [wave::column $point b] 0]}]
        set control($state) [lindex [wave::column $point vctl] 0]
        set fixed($state) [lindex [wave::column $point vfix] 0]
        set sweep [wave::read [file join $folder reach_$state.dat]]
        set reach($state) [wave::zero [wave::column $sweep vid] [wave::column $sweep out]]
    }
    foreach range [wave::shift_range $shift(a) $shift(b)] {
        wave::emit range_mv [expr {$range * 1e3}]
    }
    foreach value [wave::shift_range $reach(a) $reach(b)] {
        wave::emit reach_mv [expr {$value * 1e3}]
    }
    # Phase B's offset from the middle of phase A's span: half the sum of the signed shifts
    wave::emit centre_mv [expr {($shift(a) + $shift(b)) / 2.0 * 1e3}]
    foreach state {a b} {
        wave::emit vctl_v $control($state)
    }
    foreach state {a b} {
        wave::emit vfix_v $fixed($state)
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {shift_figures $::env(SIGNOFF_DIR)} message]} {
        puts stderr "shift: $message"
        exit 1
    }
}
