# Figures of the err_offset bench: input offset of the duty-error OTA
source [file join [file dirname [info script]] wave.tcl]

# err_offset.dat: sweep of the differential input (v-sweep), with balance (vctl - od)
# and degeneration (ta - tb)
proc err_offset_figures {path} {
    set sweep [wave::read $path]
    set inputs [wave::column $sweep v-sweep]
    set offset [wave::zero $inputs [wave::column $sweep balance]]
    wave::emit vos_mv [expr {$offset * 1e3}]

    # share of the offset that stands across the degeneration resistor: tail and
    # mirror current mismatch, as against the pair's own threshold mismatch
    set drop [wave::value_at $inputs [wave::column $sweep degeneration] $offset]
    wave::emit degeneration_mv [expr {$drop * 1e3}]
    wave::emit pair_mv [expr {($offset - $drop) * 1e3}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {err_offset_figures [file join $::env(SIGNOFF_DIR) err_offset.dat]} message]} {
        puts stderr "err_offset: $message"
        exit 1
    }
}
