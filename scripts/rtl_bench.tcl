# rtl bench: the engine's own bench, its numpy reference and its reset test
package require Tcl 8.6
source [file join [file dirname [info script]] cpu_self.tcl]

namespace eval rtlbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every case of tests/rtl/jiaro_engine_tb.sv, in order
    variable cases {known_curve quartic_curve count_jump off_centre_high off_centre_low
        reset_high reset_low level_gate enable_low}
}

# Failed checks of the engine bench's log. The closing count line must agree
# with the PASS and FAIL lines, and every case must have started.
proc rtlbench::failures {log} {
    variable cases
    set passes [regexp -all -line {^PASS  } $log]
    set fails [regexp -all -line {^FAIL  } $log]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $log -> passed failed]} {
        error "engine bench printed no closing count"
    }
    if {$passed != $passes || $failed != $fails} {
        error "engine bench counts $passed passed and $failed failed, but its log holds $passes and $fails"
    }
    set started [regexp -all -line -inline {^case (\S+)$} $log]
    set names {}
    foreach {line name} $started {
        lappend names $name
    }
    if {$names ne [list {*}$cases]} {
        error "engine bench ran the cases {$names}, not {$cases}"
    }
    return $failed
}

# Mismatches that the reference counted, one line for each case and a total.
proc rtlbench::mismatches {log} {
    variable cases
    set sum 0
    set seen {}
    foreach {line name count} [regexp -all -line -inline {^(\w+): \d+ words, (\d+) mismatches} $log] {
        lappend seen $name
        incr sum $count
    }
    if {[lsort $seen] ne [lsort $cases]} {
        error "reference compared the cases {$seen}, not {$cases}"
    }
    if {![regexp -line {^reference_mismatches = (\d+)$} $log -> total] || $total != $sum} {
        error "reference printed no total agreeing with its cases"
    }
    return $total
}

proc rtlbench::unknowns {log} {
    if {![regexp -line {^unknown output bits = (\d+)$} $log -> count]} {
        error "reset test printed no count of unknown bits"
    }
    return $count
}

# Runs a program with its output into a log; a non-zero exit is an error.
proc rtlbench::run {log args} {
    if {[catch {exec {*}$args >$log 2>@1} message]} {
        error "[lindex $args 0] failed: $message\n[exec tail -20 $log]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc rtlbench::measure {dir} {
    variable root
    set build [file join $dir build]
    set records [file join $dir records]
    file delete -force $records
    file mkdir $build $records
    run [file join $dir make.log] make -C [file join $root tests rtl] engine-bench reset-test \
        ROOT=$root BUILD=$build
    set bench [run [file join $dir engine.log] [file join $build engine_tb jiaro_engine_tb] \
                   +channel_params=[file join $root tests cases channel_tt.params] +out=$records]
    set reference [run [file join $dir reference.log] python3 \
                       [file join $root scripts engine_reference.py] compare $records]
    set reset [run [file join $dir reset.log] vvp -n [file join $build jiaro_engine_reset_tb.vvp]]
    return [dict create failures [failures $bench] reference_mismatches [mismatches $reference] \
                reset_unknowns [unknowns $reset]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [rtlbench::measure $env(SIGNOFF_DIR)]
        foreach name {failures reference_mismatches reset_unknowns} {
            puts "$name = [dict get $figures $name]"
        }
        cpuself::report
    } message]} {
        puts stderr "rtl bench: $message"
        exit 1
    }
}
