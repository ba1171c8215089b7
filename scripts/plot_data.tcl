# Records of a signoff run folder to the small tables that doc/plots.gp draws
source [file join [file dirname [info script]] .. measure wave.tcl]
source [file join [file dirname [info script]] .. measure step.tcl]

set corners {tt ss_cold ff_hot}
set input_duties {45 50 55}
set startup_corners {ss_cold tt}
set startup_duty 55
set wave_corner ss_cold
set wave_window 8e-9

# The startup bench ramps the supply from 10 to 60 ns; cycle duties count from the ramp end.
set ramp_end 60e-9

proc usage {} {
    puts stderr "usage: tclsh scripts/plot_data.tcl run FOLDER ?model FOLDER? ?label TEXT? ?model_label TEXT? ?out FOLDER?"
    exit 2
}

proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# name = value lines of a post log: list of values under one name
proc post_values {path name} {
    set text [read_text $path]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "$path: $name = '$value' is not a number"
            }
            lappend values $value
        }
    }
    return $values
}

# the two duty_pct lines of a clock post log, outp first as measure/clock.tcl prints them
proc clock_duties {folder} {
    set path [file join $folder post.log]
    set duties [post_values $path duty_pct]
    if {[llength $duties] != 2} {
        error "$path holds [llength $duties] duty_pct lines, not 2"
    }
    return $duties
}

# shift rows and vfix of a model.params file
proc model_shift {path} {
    set text [read_text $path]
    set rows {}
    set vfix {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $fields 0] {
            shift {
                if {[llength $fields] != 4} {
                    error "$path line $number: shift needs vctl, duty of outp and duty of outn"
                }
                set row [lrange $fields 1 end]
            }
            vfix_v {
                if {[llength $fields] != 2} {
                    error "$path line $number: vfix_v needs one value"
                }
                set row [lrange $fields 1 end]
            }
            default {
                continue
            }
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {[lindex $fields 0] eq "vfix_v"} {
            set vfix [lindex $row 0]
        } else {
            lappend rows $row
        }
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] shift rows, fewer than 2"
    }
    if {$vfix eq {}} {
        error "$path has no vfix_v line"
    }
    return [list [lsort -real -index 0 $rows] $vfix]
}

# duty of every cycle of both outputs after the supply ramp, time in ns from the ramp end
proc startup_duties {path ramp_end} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set result {}
    foreach name {outp outn} {
        set rows {}
        foreach entry [wave::cycle_duties $times [wave::column $data $name] $half $ramp_end [lindex $times end]] {
            lassign $entry start duty
            lappend rows [list [format %.3f [expr {($start - $ramp_end) * 1e9}]] [format %.4f $duty]]
        }
        if {![llength $rows]} {
            error "$path: $name has no complete cycle after the ramp"
        }
        dict set result $name $rows
    }
    return $result
}

# cycle duty of outp against time in ns, from a step record
proc step_cycles {path} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set rows {}
    foreach entry [wave::cycle_duties $times [wave::column $data outp] $half 350e-9 [lindex $times end]] {
        lassign $entry start duty
        lappend rows [list [format %.3f [expr {$start * 1e9}]] [format %.4f $duty]]
    }
    return $rows
}

# last cycles of the clock record: time in ns, outp, outn; and half the supply
proc clock_wave {path window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set from [expr {[lindex $times end] - $window}]
    set rows {}
    foreach t $times p [wave::column $data outp] n [wave::column $data outn] {
        if {$t >= $from} {
            lappend rows [list [format %.4f [expr {$t * 1e9}]] [format %.5f $p] [format %.5f $n]]
        }
    }
    return [list $rows [expr {[lindex [wave::column $data vsup] end] / 2.0}]]
}

proc gnuplot_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# ---------------------------------------------------------------------------

if {[llength $argv] % 2} {
    usage
}
set options [dict merge {model {} label {} model_label {} out build/plots} $argv]
if {![dict exists $options run]} {
    usage
}
foreach key [dict keys $options] {
    if {$key ni {run model label model_label out}} {
        usage
    }
}
set run [dict get $options run]
set model [dict get $options model]
if {$model eq {}} {
    set model $run
}
set label [dict get $options label]
if {$label eq {}} {
    set label "run $run"
}
set model_label [dict get $options model_label]
if {$model_label eq {}} {
    set model_label [expr {$model eq $run ? $label : "run $model"}]
}
set out [dict get $options out]
if {![file isdirectory [file join $run spec]]} {
    puts stderr "plot_data: $run is not a signoff run folder (no spec/)"
    exit 1
}
file mkdir $out

if {[catch {
    # output duty against input duty
    foreach corner $corners {
        set rows {}
        foreach din $input_duties {
            lappend rows [list $din {*}[clock_duties [file join $run spec clock ${corner}_din_$din]]]
        }
        write_table [file join $out duty_$corner.dat] $rows
    }

    # duty against vctl from the model bench, loop open at input duty 50 %
    set have_model [file isdirectory [file join $model spec model]]
    if {$have_model} {
        foreach corner $corners {
            lassign [model_shift [file join $model spec model $corner model.params]] rows vfix
            write_table [file join $out shift_$corner.dat] $rows
            set duties [concat {*}[lmap row $rows {lrange $row 1 2}]]
            set low [tcl::mathfunc::min {*}$duties]
            set high [tcl::mathfunc::max {*}$duties]
            write_table [file join $out vfix_$corner.dat] [list [list $vfix $low] [list $vfix $high]]
        }

        # model against transistors: settled duty at the step bench's two input duties, and
        # the duty of each cycle through the step
        set deck [file join [file dirname [info script]] .. benches step.sp]
        set levels [deck::values $deck {from_duty to_duty}]
        foreach corner $corners {
            set folder [file join $model spec model $corner]
            set settled {}
            foreach record [list [file join $folder model_step.dat] [file join $folder step step.dat]] name {model transistor} {
                set figures [step_bench_figures $record $deck]
                dict set settled $name [dict get $figures settled_pct]
                write_table [file join $out step_${name}_$corner.dat] [step_cycles $record]
            }
            # settled_pct: outp, outn before the step, at the end of the step, at the end
            set rows {}
            foreach din [list [dict get $levels from_duty] [dict get $levels to_duty]] first {0 2} {
                set row [list $din]
                foreach name {model transistor} {
                    lappend row {*}[lrange [dict get $settled $name] $first [expr {$first + 1}]]
                }
                lappend rows $row
            }
            write_table [file join $out agree_$corner.dat] $rows
        }
    } else {
        puts stderr "plot_data: no model bench in $model (spec/model): the model plots are not drawn"
    }

    # start-up, duty of each cycle
    foreach corner $startup_corners {
        set folder [file join $run spec startup ${corner}_din_$startup_duty]
        dict for {name rows} [startup_duties [file join $folder startup.dat] $ramp_end] {
            write_table [file join $out startup_${corner}_$name.dat] $rows
        }
    }

    # output waveform, input duty 50 % where that run exists
    set wave_duty 50
    set folder [file join $run spec clock ${wave_corner}_din_50]
    if {![file isdirectory $folder]} {
        set wave_duty 45
        set folder [file join $run spec clock ${wave_corner}_din_45]
    }
    lassign [clock_wave [file join $folder clock.dat] $wave_window] rows half
    write_table [file join $out wave_$wave_corner.dat] $rows
} message]} {
    puts stderr "plot_data: $message"
    exit 1
}

# labels and flags for the plot script
set channel [open [file join $out settings.gp] w]
puts $channel "run_label = [gnuplot_string $label]"
puts $channel "model_label = [gnuplot_string $model_label]"
puts $channel "have_model = $have_model"
puts $channel "startup_corners = [gnuplot_string $startup_corners]"
puts $channel "startup_duty = $startup_duty"
puts $channel "wave_corner = [gnuplot_string $wave_corner]"
puts $channel "wave_duty = $wave_duty"
puts $channel "wave_half = [format %.4f $half]"
close $channel
