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

cleanupTests
