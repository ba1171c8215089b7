# Known answers for the model characteriser's own arithmetic and parsing
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# value of a list of time, value points at t, by linear interpolation
proc points_at {points t} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    foreach {t1 v1} $points {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# schedule of the core sweep
test schedule-times {segments follow each other on cycle boundaries after the first edge} -body {
    set segments [characterise::timed {{settle 50 vfix 2} {open 45 vfix 6} {shift 50 0.6 6}}]
    lmap segment $segments {
        list [dict get $segment kind] [format %.1f [expr {1e9 * [dict get $segment begin]}]] \
            [format %.1f [expr {1e9 * [dict get $segment end]}]]
    }
} -result {{settle 1.0 5.0} {open 5.0 17.0} {shift 17.0 29.0}}

test schedule-rows {coarse rows over the range, 20 mV rows within 0.24 V of vfix} -body {
    set levels [characterise::levels 1.8 1.225]
    list [llength $levels] [format %.3f [lindex $levels 0]] [format %.3f [lindex $levels end]] \
        [expr {[lsearch -real $levels 1.225] >= 0}] \
        [lmap level [lrange $levels 5 8] {format %.3f $level}]
} -result {34 0.100 1.800 1 {0.873 0.985 1.005 1.025}}

test schedule-rising {rows rise strictly with vfix near either end of the range} -body {
    set result {}
    foreach vfix {0.2 1.7} {
        set levels [characterise::levels 1.8 $vfix]
        set previous -Inf
        foreach level $levels {
            if {$level <= $previous} {
                lappend result "$vfix: $level after $previous"
            }
            set previous $level
        }
        lappend result [format %.3f [lindex $levels 0]] [format %.3f [lindex $levels end]]
    }
    set result
} -result {0.100 1.800 0.100 1.800}

test schedule-input {the written input clock holds each segment's duty} -body {
    set segments [characterise::timed {{settle 50 vfix 2} {open 45 vfix 4} {open 55 vfix 4}}]
    set plus [characterise::input_points $segments 1.0 1.4]
    set minus [characterise::input_points $segments 1.4 1.0]
    set times {}
    set difference {}
    for {set i 0} {$i <= 21000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend difference [expr {[points_at $plus $t] - [points_at $minus $t]}]
    }
    lmap segment [lrange $segments 1 end] {
        format %.2f [wave::duty $times $difference 0.0 [dict get $segment begin] [dict get $segment end]]
    }
} -result {45.00 55.00}

test schedule-staircase {a level ramps in at each segment's start} -body {
    set segments [characterise::timed {{settle 50 vfix 2} {shift 50 0.6 2} {shift 50 1.2 2}}]
    lmap value [characterise::staircase $segments {1 0 0}] {format %.4g $value}
} -result {0 1 5e-09 1 5.1e-09 0 9e-09 0 9.1e-09 0}

# duties, delays and edges from a written record: each segment's first cycle is off
# by 3 points and must be left out; the fifth segment holds outp high and outn low
test sweep-known {open and shift rows, vfix, delays and edge of a known record} -body {
    set segments [characterise::timed {{settle 50 vfix 2} {open 45 vfix 6} {open 50 vfix 6}
        {open 55 vfix 6} {shift 50 0.6 6} {shift 50 1.2 6}}]
    set figures [characterise::sweep_figures [file join $cases char_sweep.dat] $segments]
    list \
        [lmap row [dict get $figures open] {lmap x $row {format %.2f $x}}] \
        [lmap row [dict get $figures shift] {lmap x $row {format %.2f $x}}] \
        [format %.3f [dict get $figures vfix]] \
        [format %.1f [expr {1e12 * [dict get $figures core_delay]}]] \
        [format %.1f [expr {1e12 * [dict get $figures outbuf_delay]}]] \
        [format %.1f [expr {1e12 * [dict get $figures edge]}]]
} -result {{{45.00 45.50 55.20} {50.00 50.60 50.00} {55.00 55.70 45.00}} {{0.60 100.00 0.00} {1.20 40.00 60.50}} 1.225 306.0 100.0 60.0}

test sweep-wrong-duty {a record whose input duty differs from the schedule fails} -body {
    set segments [characterise::timed {{settle 50 vfix 2} {open 55 vfix 6} {open 50 vfix 6}
        {open 45 vfix 6} {shift 50 0.6 6} {shift 50 1.2 6}}]
    characterise::sweep_figures [file join $cases char_sweep.dat] $segments
} -returnCodes error -match glob -result {input duty 45.000 % where the schedule has 55 %*}

test sweep-missing {a missing record fails} -body {
    characterise::sweep_figures [file join $cases char_none.dat] [characterise::timed {{open 50 vfix 6}}]
} -returnCodes error -match glob -result {*cannot read*}

# duty-error block
test corner-first-order {-3 dB of a first-order response at 16.6 MHz} -body {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 180} {incr i} {
        set f [expr {pow(10.0, $i / 20.0)}]
        lappend frequencies $f
        lappend gains [expr {24.6 / sqrt(1 + pow($f / 16.6e6, 2))}]
    }
    format %.3g [characterise::corner_frequency $frequencies $gains]
} -result 1.66e+07

test corner-none {a response that never falls 3 dB fails} -body {
    characterise::corner_frequency {1 10 100} {2.0 1.9 1.8}
} -returnCodes error -match glob -result {*never falls*}

test slew-known {5 V/us up and 3 V/us down; kicks beyond the swing are ignored} -body {
    set times {0 20e-9 21e-9 30e-9 380e-9 700e-9 701e-9 710e-9 1310e-9 1400e-9}
    set values {0.0 0.0 -0.14 0.0 1.75 1.75 1.9 1.75 -0.05 -0.05}
    lmap rate [characterise::slew_rates $times $values 5e-9] {format %.3g $rate}
} -result {5e+06 3e+06}

test slew-one-way {a record that only rises fails} -body {
    characterise::slew_rates {0 1e-6 2e-6} {0.0 1.8 1.8} 5e-9
} -returnCodes error -match glob -result {*both directions*}

test ota-merge {wide points outside the fine sweep, fine ones inside} -body {
    characterise::ota_table {{-1.8 0.0} {-0.9 0.1} {0.0 1.2} {0.9 1.7} {1.8 1.8}} \
        {{-0.05 0.4} {0.0 1.2} {0.05 1.6}}
} -result {{-1.8 0.0} {-0.9 0.1} {-0.05 0.4} {0.0 1.2} {0.05 1.6} {0.9 1.7} {1.8 1.8}}

test ota-unordered {a fine sweep running backwards fails} -body {
    characterise::ota_table {{-1.8 0.0} {1.8 1.8}} {{0.05 1.6} {-0.05 0.4}}
} -returnCodes error -match glob -result {*does not rise strictly*}

# parameter file
set known [dict create vdd_v 1.8 fin_hz 500e6 vfix_v 1.2248923501 core_delay_s 3.95821e-10 \
    outbuf_delay_s 1.271538e-10 edge_s 5.349872e-11 tau_a_s 9.607323e-09 \
    ota_pole_hz 28973.28 ota_slew_v_per_s 5635367.1 \
    open {{45 45.56372 55.11530} {50 50.62391 50.05462} {55 55.68249 44.99591}} \
    shift {{0.1 100.0 0.0} {1.225 50.60857 50.07031} {1.8 37.07036 63.65883}} \
    ota {{-1.8 5.69e-07} {0.0011381771 1.225041039} {1.8 1.7999569}}]

test params-known {the file the model reads, line by line} -body {
    set path [makeFile {} char_written.params]
    characterise::write_params $path tt $known
    expr {[slurp $path] eq [slurp [file join $cases char_params.expected]]}
} -cleanup {removeFile char_written.params} -result 1

test params-one-row {a table of one row is refused} -body {
    set path [makeFile {} char_written.params]
    characterise::write_params $path tt [dict set known shift {{1.225 50.6 50.1}}]
} -cleanup {removeFile char_written.params} -returnCodes error -match glob -result {table shift has 1 rows}

test params-flat {rows that print alike are refused} -body {
    set path [makeFile {} char_written.params]
    characterise::write_params $path tt [dict set known shift {{1.22501 50.6 50.1} {1.22504 50.5 50.2}}]
} -cleanup {removeFile char_written.params} -returnCodes error -match glob -result {*does not rise strictly at 1.2250}

test params-not-number {a parameter that is not a number is refused} -body {
    set path [makeFile {} char_written.params]
    characterise::write_params $path tt [dict set known vfix_v {}]
} -cleanup {removeFile char_written.params} -returnCodes error -match glob -result {parameter vfix_v is ''*}

# model output
test model-good {every figure of a complete output} -body {
    set figures [characterise::model_figures [slurp [file join $cases char_model_good.txt]]]
    list [dict size $figures] [dict get $figures pm_deg] [dict get $figures fc_hz]
} -result {10 76.1 2.4e6}

test model-missing {an output without fc_hz fails} -body {
    characterise::model_figures [slurp [file join $cases char_model_missing.txt]]
} -returnCodes error -result {the model printed no fc_hz}

test model-garbled {a value that is not a plain number fails} -body {
    characterise::model_figures [slurp [file join $cases char_model_garbled.txt]]
} -returnCodes error -result {the model printed pm_deg = 'nan'}

test model-unit {a value followed by a unit is no value} -body {
    characterise::model_figures [slurp [file join $cases char_model_unit.txt]]
} -returnCodes error -result {the model printed no settle_ns}

test model-twice {a figure printed twice fails} -body {
    set text [slurp [file join $cases char_model_good.txt]]
    characterise::model_figures "$text\npm_deg = 80.0\n"
} -returnCodes error -result {the model printed pm_deg twice}

test model-empty {no output at all fails} -body {
    characterise::model_figures {}
} -returnCodes error -result {the model printed no duty_p_pct}

test model-exit {a model run that ends with an error fails} -body {
    characterise::run_model [file join $cases char_none.vvp] [file join $cases char_params.expected] 45
} -returnCodes error -match glob -result {model at input duty 45 % failed:*}

test number-forms {plain decimal numbers only} -body {
    lmap value {1 -0.93 2.4e6 1.3E+04 .5 nan inf 0x10 12abc {}} {characterise::number $value}
} -result {1 1 1 1 1 0 0 0 0 0}

# ngspice logs
test log-failed {a step too small and an aborted run void the log} -body {
    characterise::log_errors [slurp [file join $cases char_ngspice_failed.log]]
} -match glob -result {{doAnalyses: TRAN:  Timestep too small*} {tran simulation(s) aborted}}

test log-clean {a clean log has no error line} -body {
    characterise::log_errors [slurp [file join $cases char_ngspice_clean.log]]
} -result {}

# decks in the run folder
proc restore_environment {saved} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
}

test compose-order {title, the corner's models and cells, then the given lines and the deck} -setup {
    set saved [array get ::env SIGNOFF_*]
} -body {
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    set folder [makeDirectory char_compose]
    set path [characterise::compose [file join $root model ota_dc.sp] $folder {{.param vfix=1.2}}]
    lrange [split [slurp $path] \n] 0 4
} -cleanup {
    restore_environment $saved
    removeDirectory char_compose
} -result {{Model: duty-error OTA, DC transfer from rail to rail} {.include "/run/header.spice"} {.include "/run/cells.spice"} {.param vfix=1.2} {}}

test step-deck {the step bench with the corner ahead, the top level by path, vdd set last} -setup {
    set saved [array get ::env SIGNOFF_*]
} -body {
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    set folder [makeDirectory char_step]
    set lines [split [string trim [slurp [characterise::step_deck $folder 1.62]]] \n]
    list [lrange $lines 1 2] [lsearch -inline -all $lines {.include*}] [lrange $lines end-1 end]
} -cleanup {
    restore_environment $saved
    removeDirectory char_step
} -result [list {{.include "/run/header.spice"} {.include "/run/cells.spice"}} \
    [list {.include "/run/header.spice"} {.include "/run/cells.spice"} ".include \"[file join $root cells dcc.spice]\""] \
    {{.param vdd=1.62} .end}]

# stimulus from the step bench, not typed again here
test stimulus-from-deck {the clock of the core sweep and the model is the step bench's} -body {
    list [format %.4g $characterise::frequency] [format %.4g $characterise::edge] \
        $characterise::input_low $characterise::input_high [format %.4g $characterise::first_edge] \
        [lmap name {enable from_duty to_duty step_at back_at stop} {
            format %.4g [dict get $characterise::stimulus $name]}]
} -result {5e+08 3.75e-10 1.0 1.4 1e-09 {1e-07 45 55 4.006e-07 7.006e-07 1e-06}}

# worst-case picking
test gap-both-orders {the largest gap keeps its sign, whichever pair holds it} -body {
    lmap pair {
        {{50.1 49.2 50.0} {50.0 50.0 50.3}}
        {{50.0 50.0 50.3} {50.1 49.2 50.0}}
        {{50.0 49.6 50.9} {50.0 50.0 50.0}}
        {{50.9 49.6 50.0} {50.0 50.0 50.0}}
    } {format %.3f [characterise::largest_gap {*}$pair]}
} -result {-0.800 0.800 0.900 0.900}

test gap-unpaired {lists of different lengths fail} -body {
    characterise::largest_gap {1 2} {1}
} -returnCodes error -result {cannot pair 2 figures with 1}

test settle-errors {model settle times against the transistors', in percent} -body {
    lmap value [characterise::settle_errors {150 80 100} {100 100 100}] {format %.4g $value}
} -result {50 -20 0}

test settle-errors-zero {a transistor settle time of zero fails} -body {
    characterise::settle_errors {150 80} {100 0}
} -returnCodes error -match glob -result {*leaves nothing to compare}

cleanupTests
