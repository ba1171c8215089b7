# Known answers of the duty-loop model: loop arithmetic, the typical case, bad parameter files
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build model_test]
file mkdir $build
set image [file join $build model.vvp]
source [file join $root model characterise.tcl]

# Compile once. When iverilog is missing or warns, every run below fails with its message
# instead of reading a stale image.
file delete -force $image
set compile_failed [catch {
    exec iverilog -g2012 -Wall -o $image [file join $root model dcc_model.sv]
} compile_message]

# exit status and stderr of one model run, and its figures as a dict
proc run_model {params din args} {
    if {$::compile_failed} {
        error "iverilog: $::compile_message"
    }
    set errors [file join $::build stderr.txt]
    set status 0
    if {[catch {exec vvp -n $::image +params=$params +din=$din {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status $code
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status $message $figures]
}

proc figures {params {din 50}} {
    lassign [run_model [file join $::cases $params] $din] status message figures
    if {$status != 0} {
        error "vvp exit status $status: $message"
    }
    return $figures
}

# nonzero exit status, and whether stderr carries the expected reason
proc refusal {params reason} {
    lassign [run_model [file join $::cases $params] 50] status message
    list [expr {$status != 0}] [string match "*$reason*" $message]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test model-compiles {iverilog -g2012 -Wall compiles the model without a message} -body {
    list $compile_failed $compile_message
} -result {0 {}}

# linear loop
test model-two-pole {tau_a and the OTA pole at 1 MHz with L0 = 2 cross over at 1 MHz} -body {
    set printed [figures model_two_pole.params]
    set w0 [expr {2 * acos(-1) * 1e6}]
    set pm [expr {90 - $w0 / 500e6 / 2 * 180 / acos(-1)}]
    list [dict get $printed kd_per_v] [dict get $printed a0] [dict get $printed l0] [dict get $printed loop_sign] \
        [near [dict get $printed fc_hz] 1e6 10] [near [dict get $printed pm_deg] $pm 0.001] \
        [format %.2f $pm]
} -result {-0.5 2 2 -1 1 1 89.64}

test model-one-pole {single pole, L0 = 10: w_c tau_a = sqrt(99)} -body {
    set printed [figures model_one_pole.params]
    set fc [expr {sqrt(99) / 1e-7 / (2 * acos(-1))}]
    list [dict get $printed l0] [expr {abs([dict get $printed fc_hz] / $fc - 1) < 1e-5}]
} -result {10 1}

# closed loop
test model-typical-settles {typical case at input duty 45 %: 50.11 % after 44.6 ns, checked against 0.5 point and 400 ns} -body {
    set printed [figures model_typical.params 45]
    set settle [dict get $printed settle_ns]
    list [near [dict get $printed duty_p_pct] 50.0 0.5] [near [dict get $printed duty_n_pct] 50.0 0.5] \
        [expr {$settle >= 0 && $settle < 400}] [dict get $printed loop_sign]
} -result {1 1 1 -1}

test model-sign-slip {OTA inputs swapped: the duty runs off and the margin fails} -body {
    set printed [figures model_sign_slip.params]
    list [dict get $printed loop_sign] [dict get $printed duty_p_pct] [dict get $printed settle_ns] \
        [expr {[dict get $printed pm_deg] < 0}]
} -result {1 75 -1 1}

# The first-order case: the loop's equations integrated apart, with the averagers free of
# ripple and 10 ps steps, settle from input duty 45 % in 109.7 ns, and after a step from
# 45 to 55 % in 179.7 ns; the mean duty over the 50 ns before the step, before the step
# back and at the end is 49.71, 50.56 and 49.45 %. Twice either time, or half, fails.
test model-first-order-settles {settle time of a known loop, within 5 %} -body {
    set printed [figures model_first_order.params 45]
    list [near [dict get $printed settle_ns] 109.7 5.5] [format %.1f [dict get $printed duty_p_pct]] \
        [dict get $printed loop_sign] [expr {[dict get $printed pm_deg] > 80}]
} -result {1 49.9 -1 1}

test model-step-settles {the model's step, recorded and measured as the transistor step is} -body {
    set record [file join $build step_first_order.dat]
    file delete $record
    characterise::run_step_model $image [file join $cases model_first_order.params] $record
    set measured [characterise::step_record $record]
    # The loop is still closing in on 50 % when the final windows are taken, so its tail
    # dips about 0.12 point past their mean: about 1.2 % of the step, never 0 or 10 %.
    lassign [dict get $measured settled_pct] before_p before_n up_p up_n down_p down_n
    list [lmap value [dict get $measured settle_ns] {near $value 179.7 9.0}] \
        [lmap value [dict get $measured overshoot_pct] {expr {$value > 0.5 && $value < 2.0}}] \
        [near $before_p 49.71 0.05] [near $up_p 50.56 0.05] [near $down_p 49.45 0.05] \
        [near [expr {$before_p + $before_n}] 100 0.05] [near [expr {$up_p + $up_n}] 100 0.05]
} -result {{1 1 1 1} {1 1 1 1} 1 1 1 1 1}

# At 0.25 V/us vctl moves 25 mV in the first 100 ns after en rises at 100 ns, where the
# loop asks for ten times that; without the limit it would move about 170 mV.
test model-slew-limit {vctl moves at the slew limit while the loop asks for more} -body {
    set record [file join $build slewing.dat]
    lassign [run_model [file join $cases model_slewing.params] 45 +record=$record +stop=1.2e-6] status message printed
    set data [wave::read $record]
    set vctl [wave::value_at [wave::column $data time] [wave::column $data vctl] 200e-9]
    list $status [format %.4f $vctl] [expr {[dict get $printed settle_ns] > 700}]
} -result {0 0.8750 1}

test model-mirrored-ota {a mirrored OTA table runs vctl to the rail, clamps the duty and fails the margin} -body {
    lassign [run_model [file join $cases model_mirrored.params] 45] status message printed
    list $status [dict get $printed loop_sign] [expr {[dict get $printed pm_deg] < 0}] \
        [dict get $printed vctl_v] [dict get $printed duty_p_pct]
} -result {0 1 1 1.8 15}

# parameter files that must stop the run
test model-missing-file {a missing parameter file} -body {
    refusal model_missing.params "cannot open"
} -result {1 1}

test model-garbled {a value with a unit glued on} -body {
    refusal model_garbled.params "'60ps' is not a number"
} -result {1 1}

test model-missing-key {no tau_a_s} -body {
    refusal model_no_tau.params "no tau_a_s"
} -result {1 1}

test model-one-row {a one-row OTA table} -body {
    refusal model_one_row.params "ota table needs two rows"
} -result {1 1}

test model-unknown-key {a key the model does not know} -body {
    refusal model_unknown_key.params "unknown key 'vss_v'"
} -result {1 1}

test model-unordered {a shift table out of order} -body {
    refusal model_unordered.params "shift table does not rise"
} -result {1 1}

cleanupTests
