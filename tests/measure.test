# Known answers for the measurement procedures
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wave.tcl]
source [file join $root measure clock.tcl]
source [file join $root measure startup.tcl]
source [file join $root measure step.tcl]
source [file join $root measure shift.tcl]
source [file join $root measure core_delay.tcl]
source [file join $root measure enable.tcl]
source [file join $root measure err_offset.tcl]
set cases [file join $root tests cases]

# trapezoid clock: period, share of the period above mid-level, 0-100 % edge, delay, levels
proc trapezoid {t period duty edge delay low high} {
    set high_time [expr {$duty * $period}]
    set x [expr {fmod($t - $delay + 10 * $period, $period)}]
    if {$x < $high_time} {
        set u [expr {min(0.5 + $x / $edge, 0.5 + ($high_time - $x) / $edge)}]
    } else {
        set u [expr {max(0.5 - ($x - $high_time) / $edge, 0.5 + ($x - $period) / $edge)}]
    }
    return [expr {$low + ($high - $low) * min(1.0, max(0.0, $u))}]
}

proc samples {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc clock_wave {times args} {
    set values {}
    foreach t $times {
        lappend values [trapezoid $t {*}$args]
    }
    return $values
}

set times [samples 40e-9 1e-12]

# crossings and duty
test duty-known {40 % duty at 500 MHz} -body {
    set v [clock_wave $times 2e-9 0.4 100e-12 0.3e-9 0 1.8]
    format %.3f [wave::duty $times $v 0.9 10e-9 40e-9]
} -result 40.000

test duty-inverted {the complement reads 60 %} -body {
    set v [clock_wave $times 2e-9 0.4 100e-12 0.3e-9 0 1.8]
    set inverted {}
    foreach x $v { lappend inverted [expr {1.8 - $x}] }
    format %.3f [wave::duty $times $inverted 0.9 10e-9 40e-9]
} -result 60.000

test duty-period {duty does not follow the period} -body {
    set v [clock_wave $times 4e-9 0.55 100e-12 0.3e-9 0 1.8]
    format %.3f [wave::duty $times $v 0.9 10e-9 40e-9]
} -result 55.000

test duty-empty {a window with no whole cycle fails} -body {
    set v [clock_wave $times 2e-9 0.5 100e-12 0.3e-9 0 1.8]
    wave::duty $times $v 0.9 10e-9 11e-9
} -returnCodes error -match glob -result {*no complete cycle*}

test cycle-duties {each cycle is reported} -body {
    set v [clock_wave $times 2e-9 0.45 100e-12 0.3e-9 0 1.8]
    set d [wave::cycle_duties $times $v 0.9 10e-9 20e-9]
    list [llength $d] [format %.2f [lindex $d 0 1]]
} -result {4 45.00}

# delay, both edges, both senses
test delay-known {output 150 ps after the input, rise 150 and fall 230} -body {
    set input [clock_wave $times 2e-9 0.5 300e-12 0.3e-9 -0.4 0.4]
    set output {}
    foreach t $times {
        # the high time shrinks by 80 ps: the falling edge leads by 80 ps
        lappend output [trapezoid $t 2e-9 0.46 60e-12 0.45e-9 0 1.8]
    }
    lmap d [wave::delays $times $input 0.0 $output 0.9 1 10e-9 40e-9] {format %.1f [expr {$d * 1e12}]}
} -result {150.0 70.0}

test delay-sense {the complement's rising edge follows the input's falling edge} -body {
    set input [clock_wave $times 2e-9 0.5 300e-12 0.3e-9 -0.4 0.4]
    set output [clock_wave $times 2e-9 0.5 60e-12 1.45e-9 0 1.8]
    lmap d [wave::delays $times $input 0.0 $output 0.9 -1 10e-9 40e-9] {format %.1f [expr {$d * 1e12}]}
} -result {150.0 150.0}

test delay-swapped {the wrong sense reads a different delay} -body {
    set input [clock_wave $times 2e-9 0.5 300e-12 0.3e-9 -0.4 0.4]
    set output [clock_wave $times 2e-9 0.5 60e-12 0.45e-9 0 1.8]
    lmap d [wave::delays $times $input 0.0 $output 0.9 -1 10e-9 40e-9] {format %.1f [expr {$d * 1e12}]}
} -result {1150.0 1150.0}

# 20-80 % edges
test edges-known {a 100 ps linear edge is 60 ps from 20 to 80 %} -body {
    set v [clock_wave $times 2e-9 0.5 100e-12 0.3e-9 0 1.8]
    lmap d [wave::transitions $times $v 0.36 1.44 10e-9 40e-9] {format %.1f [expr {$d * 1e12}]}
} -result {60.0 60.0}

test edges-unequal {unequal rise and fall are kept apart} -body {
    set v {}
    foreach t $times {
        set x [expr {fmod($t, 2e-9)}]
        if {$x < 1e-9} {
            lappend v [expr {min(1.8, 1.8 * $x / 200e-12)}]
        } else {
            lappend v [expr {max(0.0, 1.8 - 1.8 * ($x - 1e-9) / 100e-12)}]
        }
    }
    lmap d [wave::transitions $times $v 0.36 1.44 10e-9 40e-9] {format %.1f [expr {$d * 1e12}]}
} -result {120.0 60.0}

# averages and extremes
test average-known {mean of a 40 % square wave} -body {
    set v [clock_wave $times 2e-9 0.4 1e-12 0.3e-9 0 1.0]
    format %.3f [wave::average $times $v 10.3e-9 30.3e-9]
} -result 0.400

test average-outside {a window outside the record fails} -body {
    wave::average {0 1 2} {0 0 0} 1 5
} -returnCodes error -match glob -result {*outside the record*}

test high-share-stuck {a stuck output reads 100 or 0 %} -body {
    list [wave::high_share {0 1e-9 2e-9} {1.8 1.8 1.8} 0.9 0 2e-9] \
        [wave::high_share {0 1e-9 2e-9} {0.0 0.1 0.0} 0.9 0 2e-9]
} -result {100.0 0.0}

# settling
test settle-known {in band from the third cycle} -body {
    set d {{100e-9 45} {102e-9 49} {104e-9 48.9} {106e-9 50} {108e-9 50.2}}
    format %.1f [expr {1e9 * [wave::settle $d 100e-9 48.5 51.5 2e-9]}]
} -result 2.0

test settle-reentry {a later excursion moves the settling time} -body {
    set d {{100e-9 49} {102e-9 52} {104e-9 50} {106e-9 50} {108e-9 50}}
    format %.1f [expr {1e9 * [wave::settle $d 100e-9 48.5 51.5 2e-9]}]
} -result 4.0

test settle-never {a record that ends out of band fails} -body {
    wave::settle {{0 50} {1e-9 50} {2e-9 53}} 0 48.5 51.5 0
} -returnCodes error -match glob -result {*last cycle*}

test settle-short {too short an in-band tail fails} -body {
    wave::settle {{0 55} {1e-9 50} {2e-9 50}} 0 48.5 51.5 5e-9
} -returnCodes error -match glob -result {*less than*}

# overshoot as the review defines it
test overshoot-none {no dip below the final value reads 0} -body {
    wave::overshoot {{0 60} {1 55} {2 52} {3 50.5} {4 50}} 50 10
} -result 0.0

test overshoot-dip {a dip to 48.5 after a 10-point step reads 15} -body {
    format %.1f [wave::overshoot {{0 60} {1 52} {2 48.5} {3 49.5} {4 50}} 50 10]
} -result 15.0

test overshoot-mirror {the mirrored record reads the same} -body {
    format %.1f [wave::overshoot {{0 40} {1 48} {2 51.5} {3 50.5} {4 50}} 50 -10]
} -result 15.0

test overshoot-order {the worst dip is found in either order} -body {
    list [format %.1f [wave::overshoot {{0 60} {1 48.5} {2 49} {3 50}} 50 10]] \
        [format %.1f [wave::overshoot {{0 60} {1 49} {2 48.5} {3 50}} 50 10]]
} -result {15.0 15.0}

test overshoot-flat {a step that leaves the first cycle at the final duty fails} -body {
    wave::overshoot {{0 50} {1 50}} 50 10
} -returnCodes error -match glob -result {*final duty*}

# core and output-buffer delays from a written record
proc core_record {path swap} {
    set inner {}
    set channel [open $path w]
    puts $channel "time inp inn cp cn outp outn vsup"
    foreach t [samples 30e-9 2e-12] {
        set p [trapezoid $t 2e-9 0.5 300e-12 0.3e-9 1.0 1.4]
        set n [expr {2.4 - $p}]
        # cp: rise 200 ps after the input rises, fall 250 ps after it falls
        set cp [trapezoid $t 2e-9 0.525 60e-12 0.5e-9 0 1.8]
        # cn: rise 230 ps after the input falls, fall 210 ps after it rises
        set cn [trapezoid $t 2e-9 0.49 60e-12 1.53e-9 0 1.8]
        set outp [trapezoid $t 2e-9 0.535 60e-12 0.6e-9 0 1.8]
        set outn [trapezoid $t 2e-9 0.5 60e-12 1.64e-9 0 1.8]
        if {$swap} {
            lassign [list $cn $cp] cp cn
        }
        puts $channel "$t $p $n $cp $cn $outp $outn 1.8"
    }
    close $channel
}

test core-delay-known {core 200/250 and 230/210 ps, buffer 100/120 and 110/130 ps} -body {
    set path [makeFile {} core_delay.dat]
    core_record $path 0
    lmap list [core_delays $path 20e-9] {lmap d $list {format %.1f $d}}
} -cleanup {removeFile core_delay.dat} -result {{200.0 250.0 230.0 210.0} {100.0 120.0 110.0 130.0}}

test core-delay-swapped {converter outputs swapped read other delays} -body {
    set path [makeFile {} core_delay.dat]
    core_record $path 1
    set core [lindex [core_delays $path 20e-9] 0]
    expr {[format %.1f [lindex $core 0]] != 200.0}
} -cleanup {removeFile core_delay.dat} -result 1

test core-delay-missing {a missing record fails} -body {
    core_delays [file join $cases no_such_file.dat] 20e-9
} -returnCodes error -match glob -result {*cannot read*}

test core-delay-garbled {a garbled record fails} -body {
    core_delays [file join $cases garbled.dat] 20e-9
} -returnCodes error -match glob -result {*not a number*}

# stages of the core, output skew and pair margins from records in tests/cases
test core-stages-known {each step of the core from a record with known delays} -body {
    set stages [stage_delays [file join $cases core_stages.dat] 6e-9]
    dict map {name delays} $stages {lmap d $delays {format %.1f $d}}
} -result {stage1_ps {60.0 70.0} stage2_ps {30.0 34.0} conv_xy_ps {40.0 36.0} conv_p_ps {90.0 80.0 85.0 75.0} conv_out_ps {50.0 45.0 55.0 48.0}}

test core-stages-sum {the steps add up to the core delay of each edge} -body {
    set record [file join $cases core_stages.dat]
    set core [lindex [core_delays $record 6e-9] 0]
    lmap d $core {format %.1f $d}
} -result {260.0 275.0 270.0 263.0}

test core-stages-swapped {x and y exchanged: the branch step reads half a period off and fails} -body {
    stage_delays [file join $cases core_stages_xy_swapped.dat] 6e-9
} -returnCodes error -match glob -result {*conv_xy_ps*sense or edge swapped*}

test core-stages-missing-column {a record without a probed net fails} -body {
    stage_delays [file join $cases two_rows.dat] 6e-9
} -returnCodes error -match glob -result {*no vector*}

test core-stages-garbled {a garbled record fails} -body {
    stage_delays [file join $cases garbled.dat] 6e-9
} -returnCodes error -match glob -result {*not a number*}

test output-skews-known {rise minus fall of op and on, and their mean} -body {
    lmap s [output_skews {260.0 275.0 270.0 263.0}] {format %.1f $s}
} -result {-15.0 7.0 -4.0}

test pair-margins-known {the worse device of each pair, in mV} -body {
    dict map {pair margin} [pair_margins [file join $cases balance_known.dat]] {format %.1f $margin}
} -result {stage2 460.0 conv 60.0}

test pair-margins-order {the worse device is found on either side} -body {
    dict map {pair margin} [pair_margins [file join $cases balance_swapped.dat]] {format %.1f $margin}
} -result {stage2 460.0 conv 60.0}

test pair-margins-short {a balance record without V_dsat of one device fails} -body {
    pair_margins [file join $cases balance_short.dat]
} -returnCodes error -match glob -result {*no vector 'conv_n_vdsat'*}

test pair-margins-missing {a missing balance record fails} -body {
    pair_margins [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test pair-margins-garbled {a garbled balance record fails} -body {
    pair_margins [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

# shift range
test shift-opposite {opposite shifts give both magnitudes, in either order} -body {
    list [wave::shift_range 0.25 -0.2] [wave::shift_range -0.2 0.25]
} -result {{0.25 0.2} {0.2 0.25}}

test shift-same-sign {shifts of one sign fail} -body {
    wave::shift_range 0.25 0.1
} -returnCodes error -match glob -result {*opposite signs*}

test zero-known {zero crossing of a swept line} -body {
    format %.4f [wave::zero {-0.4 -0.2 0 0.2 0.4} {-0.5 -0.3 -0.1 0.1 0.3}]
} -result 0.1000

test zero-none {a sweep with no zero crossing fails} -body {
    wave::zero {0 1 2} {1 2 3}
} -returnCodes error -match glob -result {*0 zero crossings*}

# value at an instant
test value-at-known {interpolated between samples} -body {
    format %.3f [wave::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9]
} -result 2.000

test value-at-outside {an instant past the record fails} -body {
    wave::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 3e-9
} -returnCodes error -match glob -result {*outside the record*}

# files
test read-missing {a missing file fails} -body {
    wave::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a non-number fails} -body {
    wave::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-short-row {a short row fails} -body {
    wave::read [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test read-no-header {a file with no vector names fails} -body {
    wave::read [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*header*}

test read-empty {an empty file fails} -body {
    wave::read [file join $cases empty.dat]
} -returnCodes error -match glob -result {*no sample*}

test read-missing-vector {asking for an absent vector fails} -body {
    wave::column [wave::read [file join $cases two_rows.dat]] outp
} -returnCodes error -match glob -result {*no vector*}

# whole post scripts on written records
proc write_record {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        foreach column $columns { lappend row [format %.12e [lindex $column $i]] }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc clock_capture {path} {
    set saved [interp alias {} ::wave::emit]
    set ::captured {}
    rename ::wave::emit ::wave::emit_saved
    proc ::wave::emit {name value {format %.6g}} {
        append ::captured "$name = [format $format $value]\n"
    }
    try {
        clock_figures $path 50e-9
    } finally {
        rename ::wave::emit {}
        rename ::wave::emit_saved ::wave::emit
    }
    return $::captured
}

test clock-record {the clock post script reads a known record} -setup {
    set folder [makeDirectory clock_case]
    set t [samples 100e-9 2e-12]
    set inp [clock_wave $t 2e-9 0.5 375e-12 0.3e-9 1.0 1.4]
    set inn [clock_wave $t 2e-9 0.5 375e-12 1.3e-9 1.0 1.4]
    set outp [clock_wave $t 2e-9 0.51 100e-12 0.5e-9 0 1.8]
    set outn [clock_wave $t 2e-9 0.50 100e-12 1.52e-9 0 1.8]
    set vsup [lrepeat [llength $t] 1.8]
    set isup [lrepeat [llength $t] 2.5e-3]
    write_record [file join $folder clock.dat] {time inp inn outp outn vsup isup info_vctl tail_s1} \
        [list $t $inp $inn $outp $outn $vsup $isup $vsup $vsup]
} -body {
    set lines [split [string trim [clock_capture [file join $folder clock.dat]]] \n]
    lmap line $lines {regsub {(\d+\.\d{1})\d*} $line {\1}}
} -cleanup {
    removeDirectory clock_case
} -result {{duty_pct = 51} {swing_pct = 100} {duty_pct = 50} {swing_pct = 100} {common_pct = 0.5} {tpd_ps = 200} {tpd_ps = 220} {tpd_ps = 220} {tpd_ps = 220} {centre_ps = 215} {trf_ps = 60} {trf_ps = 60} {trf_ps = 60} {trf_ps = 60} {idd_ma = 2.5} {vctl_v = 1.8} {tail_s1_min_v = 1.8}}

test clock-stuck {a stuck output reads 100 % and gives no delay} -setup {
    set folder [makeDirectory stuck_case]
    set t [samples 100e-9 2e-12]
    set inp [clock_wave $t 2e-9 0.5 375e-12 0.3e-9 1.0 1.4]
    set inn [clock_wave $t 2e-9 0.5 375e-12 1.3e-9 1.0 1.4]
    set high [lrepeat [llength $t] 1.8]
    set low [lrepeat [llength $t] 0.0]
    write_record [file join $folder clock.dat] {time inp inn outp outn vsup isup} \
        [list $t $inp $inn $high $low $high $high]
} -body {
    set lines [split [string trim [clock_capture [file join $folder clock.dat]]] \n]
    lrange $lines 0 4
} -cleanup {
    removeDirectory stuck_case
} -result {{duty_pct = 100} {swing_pct = 0} {duty_pct = 0} {swing_pct = 0} {common_pct = 0}}

# figures that a post procedure emits, one line each
proc figures_capture {command args} {
    set ::captured {}
    rename ::wave::emit ::wave::emit_saved
    proc ::wave::emit {name value {format %.6g}} {
        append ::captured "$name = [format $format $value]\n"
    }
    try {
        $command {*}$args
    } finally {
        rename ::wave::emit {}
        rename ::wave::emit_saved ::wave::emit
    }
    return [split [string trim $::captured] \n]
}

# shift post script on written operating points and sweeps
test shift-record {the shift post script reads known points: ranges, reach, centre, controls} -body {
    figures_capture shift_figures [file join $cases shift_known]
} -result {{range_mv = 200} {range_mv = 250} {reach_mv = 150} {reach_mv = 200} {centre_mv = -25} {vctl_v = 0.1} {vctl_v = 1.7} {vfix_v = 1} {vfix_v = 1.05}}

test shift-no-vfix {a point written without vfix fails} -body {
    figures_capture shift_figures [file join $cases shift_no_vfix]
} -returnCodes error -match glob -result {*no vector 'vfix'*}

test shift-missing {a run folder with no records fails} -body {
    figures_capture shift_figures [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read*}

# enable: en falls at 19.5 ns, the tie decays with 40 ns, en rises again at rise_ns
proc enable_record {path sign fall_ns rise_ns duty_p duty_n} {
    set times [samples 139e-9 1e-9]
    foreach x [lrange [samples 60e-9 2e-12] 1 end] {
        lappend times [expr {139e-9 + $x}]
    }
    set en {}
    set vctl {}
    foreach x $times {
        set low [expr {$x >= $fall_ns * 1e-9 && $x < $rise_ns * 1e-9}]
        lappend en [expr {$low ? 0.0 : 1.8}]
        set decay [expr {exp(-max(0.0, $x - 19.5e-9) / 40e-9)}]
        lappend vctl [expr {0.9 + $sign * 0.1 * $decay}]
    }
    set fixed [lrepeat [llength $times] 0.9]
    set supply [lrepeat [llength $times] 1.8]
    set outp [clock_wave $times 2e-9 $duty_p 100e-12 0.5e-9 0 1.8]
    set outn [clock_wave $times 2e-9 $duty_n 100e-12 1.5e-9 0 1.8]
    write_record $path {time en outp outn vsup vctl vfix} \
        [list $times $en $outp $outn $supply $vctl $fixed]
}

test enable-record {tie and duty of a known record; the closing figures are tested below on a finer record} -setup {
    set folder [makeDirectory enable_case]
    enable_record [file join $folder enable.dat] 1 20 130 0.51 0.495
} -body {
    lmap line [lrange [figures_capture enable_figures [file join $folder enable.dat] 100e-9 50e-9] 0 3] {
        lassign $line name equals value
        format "%s = %.2f" $name $value
    }
} -cleanup {
    removeDirectory enable_case
} -result {{gap_mv = 99.38} {tie_mv = 8.21} {duty_pct = 51.00} {duty_pct = 49.50}}

test enable-swapped {vctl below vfix and the duties swapped read the same magnitudes, in order} -setup {
    set folder [makeDirectory enable_swap]
    enable_record [file join $folder enable.dat] -1 20 130 0.495 0.51
} -body {
    lmap line [lrange [figures_capture enable_figures [file join $folder enable.dat] 100e-9 50e-9] 0 3] {
        lassign $line name equals value
        format "%s = %.2f" $name $value
    }
} -cleanup {
    removeDirectory enable_swap
} -result {{gap_mv = 99.38} {tie_mv = 8.21} {duty_pct = 49.50} {duty_pct = 51.00}}

test enable-early-rise {en rising before the tie is read fails} -setup {
    set folder [makeDirectory enable_early]
    enable_record [file join $folder enable.dat] 1 20 60 0.5 0.5
} -body {
    figures_capture enable_figures [file join $folder enable.dat] 100e-9 50e-9
} -cleanup {
    removeDirectory enable_early
} -returnCodes error -match glob -result {*before the tie is read*}

test enable-no-rise {en that stays low after its fall fails} -setup {
    set folder [makeDirectory enable_low]
    enable_record [file join $folder enable.dat] 1 20 1000 0.5 0.5
} -body {
    figures_capture enable_figures [file join $folder enable.dat] 100e-9 50e-9
} -cleanup {
    removeDirectory enable_low
} -returnCodes error -match glob -result {*does not rise again*}

test enable-no-fall {en that never falls fails} -setup {
    set folder [makeDirectory enable_high]
    enable_record [file join $folder enable.dat] 1 1000 1000 0.5 0.5
} -body {
    figures_capture enable_figures [file join $folder enable.dat] 100e-9 50e-9
} -cleanup {
    removeDirectory enable_high
} -returnCodes error -match glob -result {*never falls*}

test enable-missing {a missing record fails} -body {
    enable_figures [file join $cases no_such_file.dat] 100e-9 50e-9
} -returnCodes error -match glob -result {*cannot read*}

test enable-garbled {a garbled record fails} -body {
    enable_figures [file join $cases garbled.dat] 100e-9 50e-9
} -returnCodes error -match glob -result {*is not a number*}

test enable-no-vfix {a record without vfix fails} -body {
    enable_figures [file join $cases two_rows.dat] 100e-9 50e-9
} -returnCodes error -match glob -result {*no vector*}

# step record: the input rises at odd ns and steps from 45 to 55 % at 10.6 ns; the
# outputs (both alike) follow 1.03 ns late, 49.5 % before the step, then 60, 49 and 50 %
proc cycles_wave {times delay duties edge low high} {
    set values {}
    foreach t $times {
        set k [expr {int(floor(($t - $delay) / 2e-9))}]
        set x [expr {$t - $delay - 2e-9 * $k}]
        set duty [lindex $duties [expr {max(0, min($k, [llength $duties] - 1))}]]
        set high_time [expr {$duty * 2e-9}]
        if {$x < $high_time} {
            set u [expr {min(0.5 + $x / $edge, 0.5 + ($high_time - $x) / $edge)}]
        } else {
            set u [expr {max(0.5 - ($x - $high_time) / $edge, 0.5 + ($x - 2e-9) / $edge)}]
        }
        lappend values [expr {$low + ($high - $low) * min(1.0, max(0.0, $u))}]
    }
    return $values
}

proc step_record {path} {
    set times [samples 40e-9 2e-12]
    set input_duties {0.45 0.45 0.45 0.45 0.45 0.55}
    set output_duties {0.495 0.495 0.495 0.495 0.495 0.6 0.49}
    set inp [cycles_wave $times 1e-9 [concat $input_duties [lrepeat 15 0.55]] 300e-12 1.0 1.4]
    set inn {}
    foreach value $inp { lappend inn [expr {2.4 - $value}] }
    set outp [cycles_wave $times 2.03e-9 [concat $output_duties [lrepeat 15 0.5]] 60e-12 0 1.8]
    write_record $path {time inp inn outp outn vsup} \
        [list $times $inp $inn $outp $outp [lrepeat [llength $times] 1.8]]
}

test step-late-output {a pre-step output cycle that starts after the step is not counted} -setup {
    step_record step_late.dat
} -body {
    set figures [step_figures step_late.dat 10e-9 10e-9 10e-9]
    dict map {name values} $figures {lmap value $values {format %.4g $value}}
} -cleanup {
    file delete step_late.dat
} -result {overshoot_pct {10 10} settle_ns {3.03 3.03} settled_pct {49.5 49.5 50 50}}

# the 49 % cycle from 14.03 ns settles the record; held in band for 26 ns, not 30
test step-settle-hold {a record in band for less than the hold time at its end fails} -setup {
    step_record step_late.dat
} -body {
    step_figures step_late.dat 10e-9 10e-9 30e-9
} -cleanup {
    file delete step_late.dat
} -returnCodes error -match glob -result {*in band for only*}

test step-times {step times come from the deck's parameters} -body {
    lmap value [step_times [file join $root benches step.sp]] {format %.4g $value}
} -result {4.006e-07 7.006e-07}

# duty-error OTA offset from a swept record
test err-offset-known {the balance zero gives the offset, split into degeneration and pair} -body {
    figures_capture err_offset_figures [file join $cases err_offset_known.dat]
} -result {{vos_mv = 5} {degeneration_mv = 4} {pair_mv = 1}}

test err-offset-stuck {an output that never balances fails} -body {
    figures_capture err_offset_figures [file join $cases err_offset_stuck.dat]
} -returnCodes error -match glob -result {*0 zero crossings*}

test err-offset-missing {a missing record fails} -body {
    figures_capture err_offset_figures [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test err-offset-garbled {a garbled record fails} -body {
    figures_capture err_offset_figures [file join $cases garbled.dat]
} -returnCodes error -match glob -result {wave:*}

# enable with the loop closing: en low from 10 to 115 ns, outputs at their loop-open
# duties before the rise, at peak duties for the five cycles from 115 ns, then 50 %
proc closing_record {path open_p open_n peak_p peak_n} {
    set times [samples 200e-9 10e-12]
    set en {}
    set vctl {}
    foreach x $times {
        lappend en [expr {$x >= 10e-9 && $x < 115e-9 ? 0.0 : 1.8}]
        lappend vctl [expr {0.9 + 0.1 * exp(-max(0.0, $x - 10e-9) / 20e-9)}]
    }
    # cycle k of outp starts at 0.5 + 2k ns, of outn at 1.5 + 2k ns
    set duties_p {}
    set duties_n {}
    for {set k 0} {$k < 100} {incr k} {
        foreach start [list [expr {0.5 + 2 * $k}] [expr {1.5 + 2 * $k}]] name {p n} {
            if {$start < 115} {
                lappend duties_$name [set open_$name]
            } elseif {$start < 125} {
                lappend duties_$name [set peak_$name]
            } else {
                lappend duties_$name 0.5
            }
        }
    }
    set outp [cycles_wave $times 0.5e-9 $duties_p 100e-12 0 1.8]
    set outn [cycles_wave $times 1.5e-9 $duties_n 100e-12 0 1.8]
    write_record $path {time en outp outn vsup vctl vfix} \
        [list $times $en $outp $outn [lrepeat [llength $times] 1.8] $vctl [lrepeat [llength $times] 0.9]]
}

proc closing_figures {path} {
    lmap line [figures_capture enable_figures $path 100e-9 50e-9] {
        lassign $line name equals value
        if {$name ni {open_pts closing_pts excess_pts}} continue
        format "%s = %.2f" $name $value
    }
}

test enable-closing-wrong-way {a closing excursion past the loop-open error reads as excess} -setup {
    set folder [makeDirectory enable_wrong_way]
    closing_record [file join $folder enable.dat] 0.55 0.455 0.57 0.44
} -body {
    closing_figures [file join $folder enable.dat]
} -cleanup {
    removeDirectory enable_wrong_way
} -result {{open_pts = 5.00} {closing_pts = 7.00} {excess_pts = 2.00}}

test enable-closing-other-output {the largest errors on the other output give the same figures} -setup {
    set folder [makeDirectory enable_other_output]
    closing_record [file join $folder enable.dat] 0.545 0.45 0.56 0.43
} -body {
    closing_figures [file join $folder enable.dat]
} -cleanup {
    removeDirectory enable_other_output
} -result {{open_pts = 5.00} {closing_pts = 7.00} {excess_pts = 2.00}}

test enable-closing-clean {a loop that closes straight towards 50 % reads a negative excess} -setup {
    set folder [makeDirectory enable_clean]
    closing_record [file join $folder enable.dat] 0.55 0.45 0.53 0.47
} -body {
    closing_figures [file join $folder enable.dat]
} -cleanup {
    removeDirectory enable_clean
} -result {{open_pts = 5.00} {closing_pts = 3.00} {excess_pts = -2.00}}

# the same record with s1p and s1n 80 ps earlier: stage 1 leads its input by 20 and 10 ps
test core-stages-lead {a stage that crosses before its cause reads a negative delay} -setup {
    set data [wave::read [file join $cases core_stages.dat]]
    set times [wave::column $data time]
    set end [lindex $times end]
    # corners of both the shifted and the unshifted nets stay on the time axis
    set axis [lsort -real -unique [concat $times [lmap t $times {expr {max(0.0, $t - 80e-12)}}]]]
    set names [dict keys $data]
    set columns [list $axis]
    foreach name [lrange $names 1 end] {
        set values [wave::column $data $name]
        set shift [expr {$name in {s1p s1n} ? 80e-12 : 0.0}]
        lappend columns [lmap t $axis {wave::value_at $times $values [expr {min($t + $shift, $end)}]}]
    }
    set path [makeFile {} core_stages_lead.dat]
    write_record $path $names $columns
} -body {
    set stages [stage_delays $path 6e-9]
    lmap name {stage1_ps stage2_ps} {lmap d [dict get $stages $name] {format %.1f $d}}
} -cleanup {
    removeFile core_stages_lead.dat
} -result {{-20.0 -10.0} {110.0 114.0}}

# control window of the clock bench's balanced sweep
proc tanh_sweep {centre width amplitude} {
    set controls {}
    set shifts {}
    for {set i 0} {$i <= 360} {incr i} {
        set v [expr {$i * 0.005}]
        lappend controls $v
        lappend shifts [expr {-$amplitude * tanh(($v - $centre) / $width)}]
    }
    return [list $controls $shifts]
}

test window-known {a tanh shift has its half-slope edges acosh(sqrt 2) widths from its centre} -body {
    lassign [tanh_sweep 0.9 0.05 0.22] controls shifts
    set spread [expr {0.05 * log(sqrt(2.0) + 1.0)}]
    lassign [control_window $controls $shifts] low high
    list [expr {abs($low - (0.9 - $spread)) < 1e-3}] [expr {abs($high - (0.9 + $spread)) < 1e-3}]
} -result {1 1}

test window-sign {a shift rising with vctl gives the same edges} -body {
    lassign [tanh_sweep 0.9 0.05 -0.22] controls shifts
    lassign [control_window $controls $shifts] low high
    format "%.3f %.3f" $low $high
} -result {0.856 0.944}

test window-open {a shift still steep at the sweep's end fails} -body {
    lassign [tanh_sweep 1.79 0.05 0.22] controls shifts
    control_window $controls $shifts
} -returnCodes error -match glob -result {window: the slope stays above half its peak*}

test window-linear {a straight line has no edge} -body {
    control_window {0 0.1 0.2 0.3 0.4 0.5} {0 0.1 0.2 0.3 0.4 0.5}
} -returnCodes error -match glob -result {window: the slope stays above half*}

test window-short {a sweep of a few points fails} -body {
    control_window {0 0.1 0.2} {0 0.1 0.2}
} -returnCodes error -result {window: a sweep of 3 points}

test window-reserve {the settled vctl's distance to the nearer edge} -setup {
    lassign [tanh_sweep 0.9 0.05 0.22] controls shifts
    set path [makeFile {} window_known.dat]
    set channel [open $path w]
    puts $channel "v-sweep control shift"
    foreach v $controls s $shifts {
        puts $channel "$v $v $s"
    }
    close $channel
} -body {
    lindex [figures_capture window_figures $path 0.92] end
} -cleanup {
    removeFile window_known.dat
} -result {reserve_mv = 24.2658}

cleanupTests
