# Figures of the output buffer bench from outbuf_edges.dat in the run folder
source [file join [file dirname [info script]] wave.tcl]

# 20-80 % edges and delays in ps, each a list of rise and fall of outp, then of
# outn; the input edges in the same order. An output edge a quarter period or
# more from the input edge of the same sense has its phase swapped, so it fails.
proc outbuf_edges {path window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set supply [lindex [wave::column $data vsup] end]
    set half [expr {$supply / 2.0}]
    set low [expr {0.2 * $supply}]
    set high [expr {0.8 * $supply}]
    set to [lindex $times end]
    set from [expr {$to - $window}]

    set crossings [wave::crossings $times [wave::column $data ip] $half]
    if {[llength $crossings] < 2} {
        error "outbuf_edges: ip does not switch"
    }
    set half_period [expr {([lindex $crossings end 0] - [lindex $crossings 0 0]) / ([llength $crossings] - 1)}]

    set result [dict create edges {} delays {} inputs {}]
    foreach {input output} {ip outp in outn} {
        set values [wave::column $data $output]
        set drive [wave::column $data $input]
        foreach edge [wave::transitions $times $values $low $high $from $to] {
            dict lappend result edges [expr {$edge * 1e12}]
        }
        foreach delay [wave::delays $times $drive $half $values $half 1 $from $to] {
            if {$delay >= $half_period / 2} {
                error "outbuf_edges: $output follows $input by [format %.0f [expr {$delay * 1e12}]] ps, a quarter period or more: phase swapped"
            }
            dict lappend result delays [expr {$delay * 1e12}]
        }
        foreach edge [wave::transitions $times $drive $low $high $from $to] {
            dict lappend result inputs [expr {$edge * 1e12}]
        }
    }
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {set figures [outbuf_edges [file join $::env(SIGNOFF_DIR) outbuf_edges.dat] 8e-9]} message]} {
        puts stderr "outbuf_edges: $message"
        exit 1
    }
    foreach edge [dict get $figures edges] {
        wave::emit trf_ps $edge
    }

    # informative
    foreach delay [dict get $figures delays] {
        wave::emit delay_ps $delay
    }
    foreach edge [dict get $figures inputs] {
        wave::emit input_trf_ps $edge
    }
}
