# Known answers of the duty-loop model: loop arithmetic, the typical case, bad parameter files
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build model_test]
file mkdir $build
set image [file join $build model.vvp]

# Compile once. When iverilog is missing or warns, every run below fails with its message
# instead of reading a stale image.
file delete -force $image
set compile_failed [catch {
    exec iverilog -g2012 -Wall -o $image [file join $root model dcc_model.sv]
} compile_message]

# exit status and stderr of one model run, and its figures as a dict
proc run_model {params din} {
    if {$::compile_failed} {
        error "iverilog: $::compile_message"
    }
    set errors [file join $::build stderr.txt]
    set status 0
    if {[catch {exec vvp -n $::image +params=$params +din=$din 2> $errors} output options]} {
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

test model-sign-slip {OTA inputs swapped: the model keeps the sign and the duty runs off} -body {
    set printed [figures model_sign_slip.params]
    list [dict get $printed loop_sign] [dict get $printed duty_p_pct] [dict get $printed settle_ns]
} -result {1 75 -1}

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
