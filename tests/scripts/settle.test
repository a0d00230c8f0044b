# Tests of the start-up time figure
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts settle.tcl]

# vreg rises as 0.85 (1 - exp(-t/tau)) from rampStart, with ring ripple; the ring starts at ringStart
# and, if dies is given, stops there.
proc startup {folder tau {ringStart 20e-9} {dies 1}} {
    set events [open [file join $folder startup.events] w]
    puts $events "ramp_start 0"
    puts $events "final_start 500e-9"
    close $events
    set channel [open [file join $folder startup.dat] w]
    puts $channel "time v(vreg_main) v(vreg_half) v(ph_main) v(ph_half)"
    set pi2 [expr {2 * acos(-1)}]
    for {set k 0} {$k <= 60000} {incr k} {
        set t [expr {$k * 10e-12}]
        set main [expr {0.85 * (1 - exp(-$t / $tau)) + 1e-3 * sin($pi2 * 560e6 * $t)}]
        set half [expr {0.80 * (1 - exp(-$t / (2 * $tau))) + 1e-3 * sin($pi2 * 530e6 * $t)}]
        set running [expr {$t > $ringStart && $t < $dies}]
        set phMain [expr {$running ? 0.4 + 0.4 * sin($pi2 * 560e6 * $t) : 0}]
        set phHalf [expr {$running ? 0.4 + 0.4 * sin($pi2 * 530e6 * $t) : 0}]
        puts $channel [format "%.5e %.7f %.7f %.5f %.5f" $t $main $half $phMain $phHalf]
    }
    close $channel
}

test settle-known {settling of known exponentials, main and half apart} -setup {
    set folder [makeDirectory settle-known]
    startup $folder 20e-9
} -body {
    set figures [settle::measure [file join $folder startup.dat] [file join $folder startup.events]]
    # 0.85 exp(-t/20n) = 2 mV at 121 ns; 0.8 exp(-t/40n) = 2 mV at 240 ns; within one ring period
    list [expr {abs([lindex [dict get $figures main] 0] - 121.1e-9) < 2.5e-9}] \
         [expr {abs([lindex [dict get $figures half] 0] - 239.7e-9) < 2.5e-9}]
} -cleanup {
    removeDirectory settle-known
} -result {1 1}

test settle-never {a supply still moving at the end fails} -setup {
    set folder [makeDirectory settle-never]
    startup $folder 150e-9
} -body {
    settle::measure [file join $folder startup.dat] [file join $folder startup.events]
} -cleanup {
    removeDirectory settle-never
} -returnCodes error -match glob -result {vreg is still moving*}

test settle-stopped {a ring that stops fails} -setup {
    set folder [makeDirectory settle-stopped]
    startup $folder 20e-9 20e-9 400e-9
} -body {
    settle::measure [file join $folder startup.dat] [file join $folder startup.events]
} -cleanup {
    removeDirectory settle-stopped
} -returnCodes error -match glob -result {the ring stopped*}

test settle-missing {a missing file fails} -body {
    settle::measure /nonexistent/startup.dat /nonexistent/startup.events
} -returnCodes error -match glob -result {no events file*}

cleanupTests
