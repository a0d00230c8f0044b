# Tests of the CPU time table
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts cpu_table.tcl]

proc log {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test collect-runs {each run's CPU and elapsed seconds, two analyses summed, a log without either left out} -setup {
    set folder [makeDirectory cpu-runs]
    log [file join $folder spec vco tt run.log] {"Note: x" "Total analysis time (seconds) = 12.5" "ngspice CPU time (seconds) = 10.25"}
    log [file join $folder spec psrr slow_vin_0.75 run.log] {"Total analysis time (seconds) = 3" "Total analysis time (seconds) = 4.25" "ngspice CPU time (seconds) = 6"}
    log [file join $folder spec loop tt post.log] {"pm_deg = 60"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-runs
} -result {{spec/psrr/slow_vin_0.75 6.0 7.25} {spec/vco/tt 10.25 12.5}}

test elapsed-not-cpu {elapsed time alone is never taken for CPU time} -setup {
    set folder [makeDirectory cpu-elapsed]
    log [file join $folder spec vco tt run.log] {"Total analysis time (seconds) = 12.5"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-elapsed
} -result {{spec/vco/tt {} 12.5}}

test table-total {the table ends with the CPU and elapsed totals of every run} -body {
    lindex [split [lindex [cputable::table {{a 30 40} {b 90 100}}] 0] \n] end
} -result {| total, 2 runs | 120 (2.0 min) | 140 |}

test table-missing {a run without CPU time is shown as such and named, not counted as zero} -body {
    lassign [cputable::table {{a 30 40} {b {} 100}}] table missing
    list [lindex [split $table \n] 3] $missing
} -result {{| b | not reported | 100 |} b}

test command-missing-cpu {the command line exits non-zero where a run's CPU time is missing} -setup {
    set folder [makeDirectory cpu-missing]
    log [file join $folder spec vco tt run.log] {"Total analysis time (seconds) = 12.5"}
} -body {
    exec [info nameofexecutable] [file join [file dirname [info script]] .. .. scripts cpu_table.tcl] $folder
} -cleanup {
    removeDirectory cpu-missing
} -returnCodes error -match glob -result {*no CPU time in the log of: spec/vco/tt*}

test seconds-garbled {a line with no number is not read as a time} -setup {
    set folder [makeDirectory cpu-garbled]
    log [file join $folder run.log] {"Total analysis time (seconds) = nan" "ngspice CPU time (seconds) = x"}
} -body {
    cputable::seconds [file join $folder run.log]
} -cleanup {
    removeDirectory cpu-garbled
} -result {}

test command-empty {a folder with no timed log fails} -setup {
    set folder [makeDirectory cpu-empty]
} -body {
    exec [info nameofexecutable] [file join [file dirname [info script]] .. .. scripts cpu_table.tcl] $folder
} -cleanup {
    removeDirectory cpu-empty
} -returnCodes error -match glob -result {*reports its CPU time*}

test collect-command {a command bench's own total stands for the simulations it ran} -setup {
    set folder [makeDirectory cpu-command]
    log [file join $folder spec model tt command.log] {"shape_pct = 0.01" "command CPU time (seconds) = 140.5" "command elapsed time (seconds) = 150"}
    log [file join $folder spec model tt model_core.log] {"Total analysis time (seconds) = 100"}
    log [file join $folder spec vco tt run.log] {"Total analysis time (seconds) = 12.5" "ngspice CPU time (seconds) = 11"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-command
} -result {{spec/model/tt 140.5 150.0} {spec/vco/tt 11.0 12.5}}

test command-without-total {a command log without its total leaves the simulations counted} -setup {
    set folder [makeDirectory cpu-command-bare]
    log [file join $folder spec model tt command.log] {"shape_pct = 0.01"}
    log [file join $folder spec model tt model_core.log] {"Total analysis time (seconds) = 100"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-command-bare
} -result {{spec/model/tt/model_core {} 100.0}}

source [file join [file dirname [info script]] .. .. scripts cpu_self.tcl]

test self-seconds {user, system and waited children's ticks add up, a name with spaces and brackets skipped} -setup {
    set folder [makeDirectory cpu-stat]
    log [file join $folder stat] {"4242 (tcl sh) x) S 1 2 3 4 5 6 7 8 9 10 150 50 200 100 20 0 1"}
} -body {
    cpuself::seconds [file join $folder stat]
} -cleanup {
    removeDirectory cpu-stat
} -result 5.0

test self-garbled {a stat line without tick counts fails} -setup {
    set folder [makeDirectory cpu-stat-garbled]
    log [file join $folder stat] {"4242 (tclsh) S 1 2 3 4 5 6 7 8 9 10 x y"}
} -body {
    cpuself::seconds [file join $folder stat]
} -cleanup {
    removeDirectory cpu-stat-garbled
} -returnCodes error -match glob -result {*too short*}

test self-live {this process has used some CPU time} -body {
    expr {[cpuself::seconds] >= 0 && [cpuself::seconds] < 1e6}
} -result 1

test ancestor-found {the nearest ancestor of that name gives its own user and system ticks only} -setup {
    set folder [makeDirectory cpu-tree]
    log [file join $folder [pid] stat] "[pid] (tclsh) S 300 2 3 4 5 6 7 8 9 10 1 1 0 0 20 0 1"
    log [file join $folder 300 stat] {"300 (sh) S 200 2 3 4 5 6 7 8 9 10 2 2 0 0 20 0 1"}
    log [file join $folder 200 stat] {"200 (ngspice) S 100 2 3 4 5 6 7 8 9 10 700 50 900 900 20 0 1"}
} -body {
    cpuself::ancestor ngspice $folder
} -cleanup {
    removeDirectory cpu-tree
} -result 7.5

test ancestor-missing {no ancestor of that name fails} -setup {
    set folder [makeDirectory cpu-orphan]
    log [file join $folder [pid] stat] "[pid] (tclsh) S 300 2 3 4 5 6 7 8 9 10 1 1 0 0 20 0 1"
    log [file join $folder 300 stat] {"300 (sh) S 1 2 3 4 5 6 7 8 9 10 2 2 0 0 20 0 1"}
} -body {
    cpuself::ancestor ngspice $folder
} -cleanup {
    removeDirectory cpu-orphan
} -returnCodes error -result {no ancestor process called ngspice}

cleanupTests
