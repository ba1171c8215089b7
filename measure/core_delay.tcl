# Figures of the core delay bench from core_delay.dat in the run folder
source [file join [file dirname [info script]] wave.tcl]

# Delays in ps: the core from the input's zero crossing to the converter outputs
# (cp, cn), and the output buffer from there to outp and outn. Each list holds the
# rise and fall of the first output, then of the second.
proc core_delays {path window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set to [lindex $times end]
    set from [expr {$to - $window}]

    set differential [wave::difference $data inp inn]

    set core {}
    set buffer {}
    foreach {inner outer sense} {cp outp 1 cn outn -1} {
        set values [wave::column $data $inner]
        foreach delay [wave::delays $times $differential 0.0 $values $half $sense $from $to] {
            lappend core [expr {$delay * 1e12}]
        }
        foreach delay [wave::delays $times $values $half [wave::column $data $outer] $half 1 $from $to] {
            lappend buffer [expr {$delay * 1e12}]
        }
    }
    return [list $core $buffer]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {core_delays [file join $::env(SIGNOFF_DIR) core_delay.dat] 20e-9} result]} {
        puts stderr "core_delay: $result"
        exit 1
    }
    lassign $result core buffer
    foreach delay $core {
        wave::emit tpd_ps $delay
    }
    foreach delay $buffer {
        wave::emit buffer_ps $delay
    }
}
