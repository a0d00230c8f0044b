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

test collect-runs {each run's seconds, two analyses summed, a log without the line left out} -setup {
    set folder [makeDirectory cpu-runs]
    log [file join $folder spec vco tt run.log] {"Note: x" "Total analysis time (seconds) = 12.5"}
    log [file join $folder spec psrr slow_vin_0.75 run.log] {"Total analysis time (seconds) = 3" "Total analysis time (seconds) = 4.25"}
    log [file join $folder spec loop tt post.log] {"pm_deg = 60"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-runs
} -result {{spec/psrr/slow_vin_0.75 7.25} {spec/vco/tt 12.5}}

test table-total {the table ends with the total of every run} -body {
    lindex [split [cputable::table {{a 30} {b 90}}] \n] end
} -result {| total, 2 runs | 120 (2.0 min) |}

test seconds-garbled {a line with no number is not read as a time} -setup {
    set folder [makeDirectory cpu-garbled]
    log [file join $folder run.log] {"Total analysis time (seconds) = nan"}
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
    log [file join $folder spec model tt command.log] {"shape_pct = 0.01" "command CPU time (seconds) = 140.5"}
    log [file join $folder spec model tt model_core.log] {"Total analysis time (seconds) = 100"}
    log [file join $folder spec vco tt run.log] {"Total analysis time (seconds) = 12.5"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-command
} -result {{spec/model/tt 140.5} {spec/vco/tt 12.5}}

test command-without-total {a command log without its total leaves the simulations counted} -setup {
    set folder [makeDirectory cpu-command-bare]
    log [file join $folder spec model tt command.log] {"shape_pct = 0.01"}
    log [file join $folder spec model tt model_core.log] {"Total analysis time (seconds) = 100"}
} -body {
    cputable::collect $folder
} -cleanup {
    removeDirectory cpu-command-bare
} -result {{spec/model/tt/model_core 100.0}}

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

cleanupTests
