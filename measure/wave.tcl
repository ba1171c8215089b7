# Waveform measurements shared by the benches' post scripts
package require Tcl 8.6

namespace eval wave {
    namespace export *
}

# read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict name -> list
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "wave: $path holds no sample"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header line of vector names"
    }
    foreach name $names {
        set column($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wave: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }

    set data [dict create]
    foreach name $names {
        dict set data $name $column($name)
    }
    set time [dict get $data [lindex $names 0]]
    set previous -Inf
    foreach value $time {
        if {$value < $previous} {
            error "wave: $path time runs backwards at $value"
        }
        set previous $value
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no vector '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# level crossings with linear interpolation: list of {time direction}, direction 1 rising, -1 falling
proc wave::crossings {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] 1]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend result [list [expr {$t0 + ($v0 - $level) * ($t1 - $t0) / ($v0 - $v1)}] -1]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# complete cycles inside [from, to]: list of {rise fall next_rise}
proc wave::cycles {times values level from to} {
    set edges {}
    foreach crossing [crossings $times $values $level] {
        lassign $crossing t direction
        if {$t >= $from && $t <= $to} {
            lappend edges $crossing
        }
    }
    while {[llength $edges] && [lindex $edges 0 1] != 1} {
        set edges [lrange $edges 1 end]
    }
    set result {}
    for {set i 0} {$i + 2 < [llength $edges]} {incr i 2} {
        lassign [lindex $edges $i] rise
        lassign [lindex $edges [expr {$i + 1}]] fall
        lassign [lindex $edges [expr {$i + 2}]] next
        lappend result [list $rise $fall $next]
    }
    return $result
}

# mean duty in percent over the complete cycles in the window
proc wave::duty {times values level from to} {
    return [cycles_duty [cycles $times $values $level $from $to] $from $to]
}

# mean duty in percent of a list of cycles {rise fall next} from wave::cycles
proc wave::cycles_duty {cycles from to} {
    if {![llength $cycles]} {
        error "wave: no complete cycle between $from and $to"
    }
    set high 0.0
    set total 0.0
    foreach cycle $cycles {
        lassign $cycle rise fall next
        set high [expr {$high + $fall - $rise}]
        set total [expr {$total + $next - $rise}]
    }
    return [expr {100.0 * $high / $total}]
}

# share of the window, in percent, spent above the level: the duty of an output that may be stuck
proc wave::high_share {times values level from to} {
    set high {}
    foreach v $values {
        lappend high [expr {$v >= $level ? 1.0 : 0.0}]
    }
    return [expr {100.0 * [average $times $high $from $to]}]
}

# duty of each cycle: list of {start duty_percent}
proc wave::cycle_duties {times values level from to} {
    set result {}
    foreach cycle [cycles $times $values $level $from $to] {
        lassign $cycle rise fall next
        lappend result [list $rise [expr {100.0 * ($fall - $rise) / ($next - $rise)}]]
    }
    return $result
}

# mean delay of each output edge from the input edge that causes it
# sense 1: output rises after an input rise; -1: after an input fall
# returns {rise_delay fall_delay} of the output
proc wave::delays {times input input_level output output_level sense from to} {
    set causes [crossings $times $input $input_level]
    set sums {1 0.0 -1 0.0}
    set counts {1 0 -1 0}
    foreach crossing [crossings $times $output $output_level] {
        lassign $crossing t direction
        if {$t < $from || $t > $to} {
            continue
        }
        set wanted [expr {$direction * $sense}]
        set cause {}
        foreach candidate $causes {
            lassign $candidate tc dc
            if {$tc > $t} {
                break
            }
            if {$dc == $wanted} {
                set cause $tc
            }
        }
        if {$cause eq {}} {
            continue
        }
        dict set sums $direction [expr {[dict get $sums $direction] + $t - $cause}]
        dict incr counts $direction
    }
    foreach direction {1 -1} {
        if {[dict get $counts $direction] == 0} {
            error "wave: no output edge of direction $direction with a cause between $from and $to"
        }
    }
    return [list \
        [expr {[dict get $sums 1] / [dict get $counts 1]}] \
        [expr {[dict get $sums -1] / [dict get $counts -1]}]]
}

# mean transition times between two levels: {rise fall}
proc wave::transitions {times values low high from to} {
    set marks {}
    foreach crossing [crossings $times $values $low] {
        lappend marks [list {*}$crossing low]
    }
    foreach crossing [crossings $times $values $high] {
        lappend marks [list {*}$crossing high]
    }
    set marks [lsort -real -index 0 $marks]

    set rise {}
    set fall {}
    set start {}
    foreach mark $marks {
        lassign $mark t direction which
        if {$t < $from || $t > $to} {
            continue
        }
        if {$direction == 1 && $which eq "low"} {
            set start [list 1 $t]
        } elseif {$direction == -1 && $which eq "high"} {
            set start [list -1 $t]
        } elseif {[llength $start] && [lindex $start 0] == $direction} {
            if {$direction == 1} {
                lappend rise [expr {$t - [lindex $start 1]}]
            } else {
                lappend fall [expr {$t - [lindex $start 1]}]
            }
            set start {}
        }
    }
    if {![llength $rise] || ![llength $fall]} {
        error "wave: no complete rising and falling transition between $from and $to"
    }
    return [list [mean $rise] [mean $fall]]
}

proc wave::mean {values} {
    if {![llength $values]} {
        error "wave: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# time average by the trapezoid rule over [from, to]
proc wave::average {times values from to} {
    if {$to <= $from} {
        error "wave: empty averaging window"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$t0 > $from || [lindex $times end] < $to} {
        error "wave: averaging window $from..$to lies outside the record"
    }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# sample-by-sample difference of two columns, such as the differential input
proc wave::difference {data first second} {
    lmap a [column $data $first] b [column $data $second] {
        expr {$a - $b}
    }
}

# settled duty of an output over a window, and whether it switches there: an output
# that stops switching reads its share of time above the level, 0 or 100 %
proc wave::output_duty {times values level from to} {
    set cycles [cycles $times $values $level $from $to]
    if {[llength $cycles]} {
        return [list [cycles_duty $cycles $from $to] 1]
    }
    return [list [high_share $times $values $level $from $to] 0]
}

# value at one instant, interpolated between samples
proc wave::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "wave: $at lies outside the record"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 >= $at} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

proc wave::extremes {times values from to} {
    set low Inf
    set high -Inf
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$low == Inf} {
        error "wave: no sample between $from and $to"
    }
    return [list $low $high]
}

# time from start until every later cycle duty lies inside [low, high]
# the in-band run at the end must last at least hold seconds, or the record did not settle
proc wave::settle {duties start low high hold} {
    if {![llength $duties]} {
        error "wave: no cycle to judge settling"
    }
    set last_start [lindex $duties end 0]
    set settled_at {}
    foreach entry $duties {
        lassign $entry t duty
        if {$duty < $low || $duty > $high} {
            set settled_at {}
        } elseif {$settled_at eq {}} {
            set settled_at $t
        }
    }
    if {$settled_at eq {}} {
        error "wave: the last cycle lies outside $low..$high"
    }
    if {$last_start - $settled_at < $hold} {
        error "wave: in band for only [expr {$last_start - $settled_at}] s at the end, less than $hold s"
    }
    return [expr {max(0.0, $settled_at - $start)}]
}

# overshoot after a duty step, in percent of the input step:
# the largest excursion beyond the final duty on the side opposite to the first cycle after the step
proc wave::overshoot {duties final step} {
    if {![llength $duties]} {
        error "wave: no cycle after the step"
    }
    if {$step == 0} {
        error "wave: zero input step"
    }
    set first [lindex $duties 0 1]
    if {$first > $final} {
        set side 1
    } elseif {$first < $final} {
        set side -1
    } else {
        error "wave: the first cycle after the step sits at the final duty"
    }
    set excursion 0.0
    foreach entry $duties {
        set beyond [expr {-$side * ([lindex $entry 1] - $final)}]
        set excursion [expr {max($excursion, $beyond)}]
    }
    return [expr {100.0 * $excursion / abs($step)}]
}

# shift of one phase in both directions: magnitudes, once the two signs are opposite
proc wave::shift_range {first second} {
    if {$first * $second >= 0} {
        error "wave: shifts $first and $second do not have opposite signs"
    }
    return [list [expr {abs($first)}] [expr {abs($second)}]]
}

# zero crossing of y(x) on a swept record, for input-referred offsets
proc wave::zero {xs ys} {
    set found [crossings $xs $ys 0.0]
    if {[llength $found] != 1} {
        error "wave: [llength $found] zero crossings where one was expected"
    }
    return [lindex $found 0 0]
}

proc wave::emit {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

package provide wave 1.0
