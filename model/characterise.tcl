# Duty-loop model of one corner: block runs, parameter file, model runs against the step bench
package require Tcl 8.6
foreach script {wave deck step} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] measure $script.tcl]
}

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Stimulus of the step bench, which the model runs against: its clock also drives the
    # core sweep. The pulse sources' rise time is the edge.
    variable step_deck [file join $root benches step.sp]
    variable stimulus [deck::values $step_deck \
        {fin edge low high first enable from_duty to_duty step_at back_at stop}]
    variable frequency [dict get $stimulus fin]
    variable edge [dict get $stimulus edge]
    variable input_low [dict get $stimulus low]
    variable input_high [dict get $stimulus high]
    variable first_edge [dict get $stimulus first]

    # core sweep, lengths in input cycles: vctl rows cover the whole range, closer
    # within fine_span of vfix where the duty moves
    variable settle_cycles 50
    variable step_cycles 6
    variable measured_cycles 3
    variable shift_floor 0.1
    variable coarse_rows 12
    variable fine_step 0.02
    variable fine_span 0.24
    variable ramp 100e-12

    # OTA transfer: wide steps over the whole range, fine ones across the steep part
    variable wide_points 201
    variable fine_points 401

    variable model_names {duty_p_pct duty_n_pct settle_ns vctl_v kd_per_v a0 pole_hz l0 fc_hz pm_deg}
    variable model_duties {45 50 55}

    # ngspice log lines that void a run
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {\merror:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {no such command}
        {Unable to open}
        {^Undefined parameter}
        {is not a valid .* line}
        {^Too (few|many) parameters for subcircuit}
    }
}

# ---- schedule of the core sweep ----

# one segment a dict: kind (settle, open, shift), input duty in %, vctl level (or vfix), times
proc characterise::schedule {vdd vfix} {
    variable settle_cycles
    variable step_cycles

    set plan [list [list settle 50 vfix $settle_cycles]]
    foreach din {45 50 55} {
        lappend plan [list open $din vfix $step_cycles]
    }
    foreach level [levels $vdd $vfix] {
        lappend plan [list shift 50 $level $step_cycles]
    }
    return [timed $plan]
}

# vctl rows, rising: coarse from the floor to vdd, fine about vfix
proc characterise::levels {vdd vfix} {
    variable shift_floor
    variable coarse_rows
    variable fine_step
    variable fine_span

    set lowest [expr {max($shift_floor, $vfix - $fine_span)}]
    set highest [expr {min($vdd, $vfix + $fine_span)}]
    set levels {}
    for {set row 0} {$row < $coarse_rows} {incr row} {
        set level [expr {$shift_floor + $row * ($vdd - $shift_floor) / ($coarse_rows - 1)}]
        if {$level < $lowest - $fine_step / 2 || $level > $highest + $fine_step / 2} {
            lappend levels $level
        }
    }
    set count [expr {int(floor(($highest - $lowest) / $fine_step + 1e-9))}]
    for {set row 0} {$row <= $count} {incr row} {
        lappend levels [expr {$lowest + $row * $fine_step}]
    }
    return [lsort -real $levels]
}

proc characterise::timed {plan} {
    variable frequency
    variable first_edge
    set period [expr {1.0 / $frequency}]
    set cycle 0
    set segments {}
    foreach entry $plan {
        lassign $entry kind din level cycles
        set begin [expr {$first_edge + $cycle * $period}]
        incr cycle $cycles
        set end [expr {$first_edge + $cycle * $period}]
        lappend segments [dict create kind $kind din $din level $level cycles $cycles begin $begin end $end]
    }
    return $segments
}

# input clock, cycle by cycle, with the duty of each segment: list of time, value
proc characterise::input_points {segments first second} {
    variable frequency
    variable edge
    set period [expr {1.0 / $frequency}]
    set points [list 0 $first]
    foreach segment $segments {
        set duty [expr {[dict get $segment din] / 100.0}]
        for {set cycle 0} {$cycle < [dict get $segment cycles]} {incr cycle} {
            set start [expr {[dict get $segment begin] + $cycle * $period}]
            set fall [expr {$start + $duty * $period}]
            lappend points $start $first [expr {$start + $edge}] $second \
                $fall $second [expr {$fall + $edge}] $first
        }
    }
    return $points
}

# a level for each segment, ramped at the segment's start
proc characterise::staircase {segments levels} {
    variable ramp
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    foreach segment [lrange $segments 1 end] level [lrange $levels 1 end] {
        set begin [dict get $segment begin]
        lappend points $begin $previous [expr {$begin + $ramp}] $level
        set previous $level
    }
    return $points
}

proc characterise::pwl_source {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    set line +
    set count 0
    foreach {t v} $points {
        append line [format " %.9e %.6g" $t $v]
        if {[incr count] % 4 == 0} {
            lappend lines $line
            set line +
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# sources and times of the core sweep deck
proc characterise::sweep_lines {segments} {
    variable input_low
    variable input_high
    variable shift_floor

    set modes {}
    set steps {}
    foreach segment $segments {
        set level [dict get $segment level]
        if {$level eq "vfix"} {
            lappend modes 1
            lappend steps $shift_floor
        } else {
            lappend modes 0
            lappend steps $level
        }
    }
    set settled [dict get [lindex $segments 0] end]
    set stop [dict get [lindex $segments end] end]
    return [list \
        [pwl_source vsp sp 0 [input_points $segments $input_low $input_high]] \
        [pwl_source vsn sn 0 [input_points $segments $input_high $input_low]] \
        [pwl_source vmode mode 0 [staircase $segments $modes]] \
        [pwl_source vstep step 0 [staircase $segments $steps]] \
        [format ".csparam start=%.9e stop=%.9e" $settled $stop]]
}

# ---- figures of the core sweep ----

# open rows {din outp outn}, shift rows {vctl outp outn}, vfix, delays and edge of the
# open-loop record; each duty is the mean of the last cycles of its segment
proc characterise::sweep_figures {path segments} {
    variable frequency
    variable measured_cycles

    set data [wave::read $path]
    set times [wave::column $data time]
    set supply [lindex [wave::column $data vsup] end]
    set half [expr {$supply / 2.0}]
    set period [expr {1.0 / $frequency}]
    set differential [wave::difference $data inp inn]

    set figures [dict create open {} shift {}]
    foreach segment $segments {
        set kind [dict get $segment kind]
        if {$kind eq "settle"} {
            continue
        }
        # the first cycle after a step is left out
        set to [dict get $segment end]
        set from [expr {$to - ($measured_cycles + 1.5) * $period}]

        # the input must show the duty that the schedule asked for
        set din [dict get $segment din]
        set input [wave::duty $times $differential 0.0 $from $to]
        if {abs($input - $din) > 0.1} {
            error "input duty [format %.3f $input] % where the schedule has $din % ($from to $to s)"
        }

        set duties {}
        foreach name {outp outn} {
            lappend duties [lindex [wave::output_duty $times [wave::column $data $name] $half $from $to] 0]
        }
        if {$kind eq "open"} {
            dict lappend figures open [list $din {*}$duties]
        } else {
            dict lappend figures shift [list [dict get $segment level] {*}$duties]
        }

        # delays and edges where the loop would sit: input duty 50 %, vctl at vfix
        if {$kind eq "open" && $din == 50} {
            dict set figures vfix [wave::average $times [wave::column $data vfix] $from $to]
            set core [wave::column $data cp]
            dict set figures core_delay [wave::mean \
                [wave::delays $times $differential 0.0 $core $half 1 $from $to]]
            dict set figures outbuf_delay [wave::mean \
                [wave::delays $times $core $half [wave::column $data outp] $half 1 $from $to]]
            set edges {}
            foreach name {outp outn} {
                lappend edges {*}[wave::transitions $times [wave::column $data $name] \
                    [expr {0.2 * $supply}] [expr {0.8 * $supply}] $from $to]
            }
            dict set figures edge [wave::mean $edges]
        }
    }
    if {![dict exists $figures vfix]} {
        error "the schedule has no open segment at input duty 50 %"
    }
    return $figures
}

# ---- figures of the duty-error block ----

# -3 dB frequency of a magnitude response against its first (lowest) frequency
proc characterise::corner_frequency {frequencies gains} {
    set level [expr {[lindex $gains 0] / sqrt(2.0)}]
    set found [wave::crossings $frequencies $gains $level]
    if {![llength $found] || [lindex $found 0 1] != -1} {
        error "the response never falls 3 dB below its low-frequency value"
    }
    # interpolate again on a logarithmic frequency axis
    set at [lindex $found 0 0]
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] {
        if {$f0 <= $at && $at <= $f1} {
            set share [expr {($g0 - $level) / ($g0 - $g1)}]
            return [expr {$f0 * pow($f1 / $f0, $share)}]
        }
    }
}

# steepest dv/dt each way, over steps of spacing seconds, inside 20-80 % of the swing;
# the step's feedthrough kicks lie outside the swing, so they are never read as slew
proc characterise::slew_rates {times values spacing} {
    lassign [wave::extremes $times $values [lindex $times 0] [lindex $times end]] lowest highest
    set bottom [expr {$lowest + 0.2 * ($highest - $lowest)}]
    set top [expr {$lowest + 0.8 * ($highest - $lowest)}]

    set rise 0.0
    set fall 0.0
    set previous {}
    for {set t [lindex $times 0]} {$t <= [lindex $times end]} {set t [expr {$t + $spacing}]} {
        set v [wave::value_at $times $values $t]
        if {$v < $bottom || $v > $top} {
            set previous {}
            continue
        }
        if {[llength $previous]} {
            set slope [expr {($v - [lindex $previous 1]) / ($t - [lindex $previous 0])}]
            set rise [expr {max($rise, $slope)}]
            set fall [expr {max($fall, -$slope)}]
        }
        set previous [list $t $v]
    }
    if {$rise == 0.0 || $fall == 0.0} {
        error "vctl does not pass through its swing in both directions"
    }
    return [list $rise $fall]
}

# the OTA's DC table: wide points outside the fine sweep, then the fine ones
proc characterise::ota_table {wide fine} {
    set lowest [lindex $fine 0 0]
    set highest [lindex $fine end 0]
    set rows {}
    foreach row $wide {
        if {[lindex $row 0] < $lowest} {
            lappend rows $row
        }
    }
    lappend rows {*}$fine
    foreach row $wide {
        if {[lindex $row 0] > $highest} {
            lappend rows $row
        }
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "OTA table does not rise strictly at vp - vn = [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc characterise::rows {path first second} {
    set data [wave::read $path]
    return [lmap x [wave::column $data $first] y [wave::column $data $second] {list $x $y}]
}

# ---- files ----

proc characterise::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc characterise::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ---- parameter file ----

proc characterise::write_params {path corner params} {
    set lines [list "# written by model/characterise.tcl at corner $corner (generated)"]
    foreach key {vdd_v fin_hz vfix_v core_delay_s outbuf_delay_s edge_s tau_a_s ota_pole_hz ota_slew_v_per_s} {
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "parameter $key is '$value', not a number"
        }
        lappend lines [format "%s %.6g" $key $value]
    }
    foreach {table pattern} {open "open %g %.4f %.4f" shift "shift %.4f %.4f %.4f" ota "ota %.7f %.6f"} {
        set rows [dict get $params $table]
        if {[llength $rows] < 2} {
            error "table $table has [llength $rows] rows"
        }
        set previous {}
        foreach row $rows {
            set line [format $pattern {*}$row]
            set first [lindex $line 1]
            if {$previous ne {} && $first <= $previous} {
                error "table $table does not rise strictly at $first"
            }
            set previous $first
            lappend lines $line
        }
    }
    write_text $path [join $lines \n]
}

# ---- model output ----

# a plain finite number, as printed in decimal
proc characterise::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# the figures that the model prints: every name once, every value a number
proc characterise::model_figures {text} {
    variable model_names
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "the model printed $name twice"
            }
            dict set found $name $value
        }
    }
    set figures [dict create]
    foreach name $model_names {
        if {![dict exists $found $name]} {
            error "the model printed no $name"
        }
        set value [dict get $found $name]
        if {![number $value]} {
            error "the model printed $name = '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc characterise::run_model {program params din} {
    variable stimulus
    set arguments [list +params=$params +din=$din]
    foreach {plusarg name} {first_edge first edge edge low low high high en_at enable} {
        lappend arguments [format +%s=%.9g $plusarg [dict get $stimulus $name]]
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "model at input duty $din % failed: $output"
    }
    return [model_figures $output]
}

# ---- ngspice ----

# a deck of ours in a run folder: its title, the corner's models and cells, then the given lines
proc characterise::compose {deck folder lines} {
    set body [split [read_text $deck] \n]
    set composed [list [lindex $body 0] \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        {*}$lines {*}[lrange $body 1 end]]
    set path [file join $folder [file tail $deck]]
    write_text $path [join $composed \n]
    return $path
}

# a fresh run folder: nothing from an earlier run can be read
proc characterise::folder {parent name} {
    set path [file join $parent $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# start ngspice in the deck's folder; finish waits for it and reads its log
proc characterise::start {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $deck >& $log] w]
    cd $here
    return [list $channel $deck $log]
}

proc characterise::finish {job} {
    lassign $job channel deck log
    set status [catch {close $channel} message]
    set text {}
    if {[file readable $log]} {
        set text [read_text $log]
    }
    if {$status} {
        error "ngspice failed on [file tail $deck] ($message), see $log"
    }
    set found [log_errors $text]
    if {[llength $found]} {
        error "ngspice failed on [file tail $deck]: [lindex $found 0], see $log"
    }
}

proc characterise::log_errors {text} {
    variable failures
    set found {}
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

proc characterise::simulate {args} {
    set jobs [lmap deck $args {start $deck}]
    set errors {}
    foreach job $jobs {
        if {[catch {finish $job} message]} {
            lappend errors $message
        }
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
}

# ---- step bench ----

# benches/step.sp as the sign-off runs it: the corner's models and cells ahead, the
# top level from cells/, and the supply set again at the end
proc characterise::step_deck {folder vdd} {
    variable step_deck
    variable root
    set lines [split [string trimright [read_text $step_deck]] \n]
    if {[string trim [lindex $lines end]] ne ".end"} {
        error "benches/step.sp does not end with .end"
    }
    set composed [list [lindex $lines 0] \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^\.include\s+cells/(\S+)} $line -> name]} {
            set line ".include \"[file join $root cells $name]\""
        }
        lappend composed $line
    }
    lappend composed ".param vdd=$vdd" ".end"
    set path [file join $folder step.sp]
    write_text $path [join $composed \n]
    return $path
}

# the model's step run, with the deck's stimulus, recorded as the bench records it
proc characterise::run_step_model {program params record} {
    variable stimulus
    set arguments [list +params=$params +record=$record]
    foreach {plusarg name} {din from_duty din_step to_duty first_edge first edge edge low low
            high high en_at enable step_at step_at back_at back_at stop stop} {
        lappend arguments [format +%s=%.9g $plusarg [dict get $stimulus $name]]
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "model step run failed: $output"
    }
    return [model_figures $output]
}

# step figures of a record: measure/step.tcl with the deck's step times
proc characterise::step_record {path} {
    variable step_deck
    return [step_bench_figures $path $step_deck]
}

# largest difference between paired lists, by magnitude, sign kept
proc characterise::largest_gap {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "cannot pair [llength $first] figures with [llength $second]"
    }
    set gap 0.0
    foreach a $first b $second {
        if {abs($a - $b) > abs($gap)} {
            set gap [expr {$a - $b}]
        }
    }
    return $gap
}

# model's settle times against the transistors', in percent of the transistors'
proc characterise::settle_errors {model transistor} {
    if {[llength $model] != [llength $transistor] || ![llength $model]} {
        error "cannot pair [llength $model] settle times with [llength $transistor]"
    }
    lmap a $model b $transistor {
        if {$b <= 0.0} {
            error "a transistor settle time of $b ns leaves nothing to compare"
        }
        expr {100.0 * ($a - $b) / $b}
    }
}

# ---- the corner ----

proc characterise::main {} {
    variable root
    variable frequency
    variable wide_points
    variable fine_points
    variable model_duties

    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set run $::env(SIGNOFF_DIR)
    file mkdir $run
    file delete [file join $run model.params] [file join $run model.vvp]

    # the transistor step bench runs beside everything else
    set step_job [start [step_deck [folder $run step] $vdd]]

    # OTA on its load first, since vfix and the vfix point place both sweeps
    set dynamic [compose [file join $root model ota_dynamic.sp] [folder $run ota] {}]
    simulate $dynamic
    set folder [file dirname $dynamic]
    set point [wave::read [file join $folder ota_point.dat]]
    set offset [lindex [wave::column $point difference] 0]
    set fixed [lindex [wave::column $point fixed] 0]
    if {abs([lindex [wave::column $point control] 0] - $fixed) > 1e-3} {
        error "the DC servo left vctl [lindex [wave::column $point control] 0] V away from vfix $fixed V"
    }
    set response [wave::read [file join $folder ota_ac.dat]]
    set frequencies [wave::column $response frequency]
    set gain [lindex [wave::column $response gain] 0]
    set pole [corner_frequency $frequencies [wave::column $response gain]]
    set averager [corner_frequency $frequencies [wave::column $response averager]]
    set record [wave::read [file join $folder ota_slew.dat]]
    set slew [tcl::mathfunc::min {*}[slew_rates [wave::column $record time] [wave::column $record control] 5e-9]]

    # core sweep beside the OTA's DC transfer: rail to rail, then fine across vdd/A0
    # each side of the vfix point
    set segments [schedule $vdd $fixed]
    set sweep [compose [file join $root model core_sweep.sp] [folder $run sweep] [sweep_lines $segments]]
    set span [expr {$vdd / $gain}]
    set dc [compose [file join $root model ota_dc.sp] [folder $run ota_dc] [list \
        ".param vfix=$fixed" \
        [format ".csparam wide_from=%.9g wide_to=%.9g wide_step=%.9g" \
            [expr {-$vdd}] $vdd [expr {2.0 * $vdd / ($wide_points - 1)}]] \
        [format ".csparam fine_from=%.9g fine_to=%.9g fine_step=%.9g" \
            [expr {$offset - $span}] [expr {$offset + $span}] [expr {2.0 * $span / ($fine_points - 1)}]]]]
    simulate $sweep $dc
    set core [sweep_figures [file join [file dirname $sweep] core_sweep.dat] $segments]
    set folder [file dirname $dc]
    set table [ota_table [rows [file join $folder ota_wide.dat] difference control] \
        [rows [file join $folder ota_fine.dat] difference control]]

    set params [dict create \
        vdd_v $vdd fin_hz $frequency vfix_v [dict get $core vfix] \
        core_delay_s [dict get $core core_delay] outbuf_delay_s [dict get $core outbuf_delay] \
        edge_s [dict get $core edge] tau_a_s [expr {1.0 / (2 * acos(-1) * $averager)}] \
        ota_pole_hz $pole ota_slew_v_per_s $slew \
        open [dict get $core open] shift [dict get $core shift] ota $table]
    set parameter_file [file join $run model.params]
    write_params $parameter_file $corner $params

    # model at three input duties
    set program [file join $run model.vvp]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model dcc_model.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    foreach din $model_duties {
        set model($din) [run_model $program $parameter_file $din]
    }

    # The transistor step bench and the model's step: settled duties before and after each
    # step for the agreement, then overshoot and settle time
    finish $step_job
    set transistor [step_record [file join $run step step.dat]]
    run_step_model $program $parameter_file [file join $run model_step.dat]
    set modelled [step_record [file join $run model_step.dat]]

    set margins [lmap din $model_duties {dict get $model($din) pm_deg}]
    wave::emit pm_deg [tcl::mathfunc::min {*}$margins]
    wave::emit agree_pts [expr {abs([largest_gap [dict get $modelled settled_pct] [dict get $transistor settled_pct]])}]
    foreach a [dict get $modelled overshoot_pct] b [dict get $transistor overshoot_pct] {
        wave::emit step_overshoot_pts [expr {$a - $b}]
    }
    foreach error [settle_errors [dict get $modelled settle_ns] [dict get $transistor settle_ns]] {
        wave::emit step_settle_pct $error
    }
    foreach name {settle_ns fc_hz l0} {
        foreach din $model_duties {
            wave::emit $name [dict get $model($din) $name]
        }
    }
    foreach {name key} {model_duty_pct settled_pct model_overshoot_pct overshoot_pct model_settle_ns settle_ns} {
        foreach value [dict get $modelled $key] {
            wave::emit $name $value
        }
    }
    foreach {name key} {step_duty_pct settled_pct step_overshoot_pct overshoot_pct step_settle_ns settle_ns} {
        foreach value [dict get $transistor $key] {
            wave::emit $name $value
        }
    }
    wave::emit vfix_v [dict get $core vfix]
    wave::emit core_delay_ps [expr {1e12 * [dict get $core core_delay]}]
    wave::emit outbuf_delay_ps [expr {1e12 * [dict get $core outbuf_delay]}]
    wave::emit edge_ps [expr {1e12 * [dict get $core edge]}]
    wave::emit tau_a_ns [expr {1e9 * [dict get $params tau_a_s]}]
    wave::emit ota_gain $gain
    wave::emit ota_offset_mv [expr {1e3 * $offset}]
    wave::emit ota_pole_hz $pole
    wave::emit ota_slew_v_per_us [expr {1e-6 * $slew}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {characterise::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
