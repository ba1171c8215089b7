# Runs the short benches once at every crossing corner; results go to build/crossings.txt
# Corners run side by side, each in its own output folder, its benches one after another.
set corners {ss_hot ff_hot_low ss_cold_rlow ff_hot_rhigh sf fs sf_cold fs_cold sf_hot fs_hot}
set benches {ref_start shift clock core_delay}
file mkdir build

proc corner_script {corner benches} {
    set lines {}
    foreach bench $benches {
        lappend lines "echo '== $bench $corner'"
        lappend lines "signoff sim scripts/crossings.toml $bench --corner $corner --samples 0 -j 1 --out build/crossings/$corner.$bench 2>&1 || echo 'crossings: $bench $corner failed'"
    }
    return [join $lines \n]
}

set channels {}
foreach corner $corners {
    lappend channels $corner [open |[list sh -c [corner_script $corner $benches]] r]
}

set log [open build/crossings.txt w]
set failed 0
foreach {corner channel} $channels {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        set failed 1
        append output "crossings: $corner: $message\n"
    }
    if {[string match "*crossings: * failed*" $output]} {
        set failed 1
    }
    puts -nonewline $log $output
    puts -nonewline $output
}
close $log
exit $failed
