# Figures of the core delay bench from core_delay.dat and balance.dat in the run folder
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

# Delay of each step of the core in ps, as the rows of the Architecture's delay table:
# a dict of step -> {rise fall} of its output, or {rise fall rise fall} where the step
# drives p and p_bar (or op and on). Differential nets are timed at their zero, the
# single-ended ones at half the supply. A step may lead its cause a little (stage 1,
# whose degeneration is bypassed at speed, can cross before its input): a delay within
# a quarter period of a whole period is read as that lead. A step a quarter period or
# more from its cause either way has its sense or an edge swapped, so it fails.
proc stage_delays {path window} {
    set data [wave::read $path]
    set times [wave::column $data time]
    set half [expr {[lindex [wave::column $data vsup] end] / 2.0}]
    set to [lindex $times end]
    set from [expr {$to - $window}]

    set input [wave::difference $data inp inn]
    set stage1 [wave::difference $data s1p s1n]
    set stage2 [wave::difference $data xdut.bp xdut.bn]
    set branch [wave::difference $data y x]
    set p [wave::column $data p]
    set p_bar [wave::column $data p_bar]

    set edges [wave::crossings $times $input 0.0]
    if {[llength $edges] < 2} {
        error "core_delay: the input does not switch"
    }
    set half_period [expr {([lindex $edges end 0] - [lindex $edges 0 0]) / ([llength $edges] - 1)}]

    set steps {
        stage1_ps {input 0.0 stage1 0.0 1}
        stage2_ps {stage1 0.0 stage2 0.0 1}
        conv_xy_ps {stage2 0.0 branch 0.0 1}
        conv_p_ps {branch 0.0 p half -1 branch 0.0 p_bar half 1}
        conv_out_ps {p half cp half -1 p_bar half cn half -1}
    }
    set result [dict create]
    dict for {name step} $steps {
        set delays {}
        foreach {cause cause_level effect effect_level sense} $step {
            if {$cause_level eq "half"} { set cause_level $half }
            if {$effect_level eq "half"} { set effect_level $half }
            if {$effect in {cp cn}} {
                set effect_values [wave::column $data $effect]
            } else {
                set effect_values [set $effect]
            }
            foreach delay [wave::delays $times [set $cause] $cause_level \
                    $effect_values $effect_level $sense $from $to] {
                if {$delay > 1.5 * $half_period} {
                    set delay [expr {$delay - 2 * $half_period}]
                }
                if {$delay >= $half_period / 2} {
                    error "core_delay: $name takes [format %.0f [expr {$delay * 1e12}]] ps, a quarter period or more: sense or edge swapped"
                }
                lappend delays [expr {$delay * 1e12}]
            }
        }
        dict set result $name $delays
    }
    return $result
}

# Rise minus fall of each converter output from the core delays {cp_rise cp_fall cn_rise
# cn_fall}, and their mean: the part common to both outputs, which the loop cannot see.
proc output_skews {core} {
    lassign $core cp_rise cp_fall cn_rise cn_fall
    set op [expr {$cp_rise - $cp_fall}]
    set on [expr {$cn_rise - $cn_fall}]
    return [list $op $on [expr {($op + $on) / 2.0}]]
}

# V_DS - V_dsat in mV of the stage-2 pair and of the converter pair at the balanced operating
# point, the worse device of each pair
proc pair_margins {path} {
    set data [wave::read $path]
    set result [dict create]
    foreach pair {stage2 conv} {
        set worst Inf
        foreach side {p n} {
            set vds [lindex [wave::column $data ${pair}_${side}_vds] 0]
            set vdsat [lindex [wave::column $data ${pair}_${side}_vdsat] 0]
            set worst [expr {min($worst, $vds - $vdsat)}]
        }
        dict set result $pair [expr {$worst * 1e3}]
    }
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set record [file join $::env(SIGNOFF_DIR) core_delay.dat]
    if {[catch {
        lassign [core_delays $record 20e-9] core buffer
        set stages [stage_delays $record 20e-9]
        set skews [output_skews $core]
        set margins [pair_margins [file join $::env(SIGNOFF_DIR) balance.dat]]
    } message]} {
        puts stderr "core_delay: $message"
        exit 1
    }
    foreach delay $core {
        wave::emit tpd_ps $delay
    }
    foreach delay $buffer {
        wave::emit buffer_ps $delay
    }

    # informative
    dict for {name delays} $stages {
        foreach delay $delays {
            wave::emit $name $delay
        }
    }
    lassign $skews op on common
    wave::emit skew_ps $op
    wave::emit skew_ps $on
    wave::emit common_skew_ps $common
    wave::emit stage2_margin_mv [dict get $margins stage2]
    wave::emit conv_margin_mv [dict get $margins conv]
}
