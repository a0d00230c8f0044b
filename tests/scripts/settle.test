# Tests of the start-up time figure
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts settle.tcl]

# vreg rises as 0.85 (1 - exp(-t/tau)) from rampStart (the half channel as 0.8 with 2 tau), with ring
# ripple; the ring starts at ringStart and, if dies is given, stops there. From 520 ns the input
# steps down, and at 560 ns back up, where vreg rises at slew V/s (the half channel at half that).
# Each ring stage delays by one stage delay, so mode edges travel round the 15 stages; second is
# the phase two stages on.
proc startup {folder tau {ringStart 20e-9} {dies 1} {slew 8e6} {mode 1}} {
    set events [open [file join $folder startup.events] w]
    puts $events "ramp_start 0"
    puts $events "final_start 450e-9"
    puts $events "final_stop 520e-9"
    puts $events "step_up 560e-9"
    puts $events "step_stop 600e-9"
    close $events
    set channel [open [file join $folder startup.dat] w]
    puts $channel "time v(vreg_main) v(vreg_half) v(ph_main) v(ph_half) v(second_main) v(second_half)"
    set pi2 [expr {2 * acos(-1)}]
    for {set k 0} {$k <= 60000} {incr k} {
        set t [expr {$k * 10e-12}]
        set row [format %.5e $t]
        set phases {}
        set nexts {}
        foreach final {0.85 0.80} scale {1 2} frequency {560e6 530e6} {
            set value [expr {$final * (1 - exp(-$t / ($scale * $tau)))}]
            if {$t > 520e-9} {
                set value [expr {$final - 0.2}]
            }
            if {$t > 560e-9} {
                set value [expr {min($final, $final - 0.2 + $slew / $scale * ($t - 560e-9))}]
            }
            append row [format " %.7f" [expr {$value + 1e-3 * sin($pi2 * $frequency * $t)}]]
            set running [expr {$t > $ringStart && $t < $dies}]
            set delay [expr {$mode / (30.0 * $frequency)}]
            lappend phases [expr {$running ? 0.4 + 0.4 * sin($pi2 * $frequency * $t) : 0}]
            lappend nexts [expr {$running ? 0.4 + 0.4 * sin($pi2 * $frequency * ($t - 2 * $delay)) : 0}]
        }
        foreach value [concat $phases $nexts] {
            append row [format " %.5f" $value]
        }
        puts $channel $row
    }
    close $channel
}

test settle-known {settling of known exponentials, main and half apart} -setup {
    set folder [makeDirectory settle-known]
    startup $folder 20e-9
} -body {
    set figures [settle::measure [file join $folder startup.dat] [file join $folder startup.events]]
    # 0.85 exp(-t/20n) = 2 mV at 121 ns; 0.8 exp(-t/40n) = 2 mV at 240 ns; within one ring period
    list [expr {abs([dict get $figures main settle] - 121.1e-9) < 2.5e-9}] \
         [expr {abs([dict get $figures half settle] - 239.7e-9) < 2.5e-9}]
} -cleanup {
    removeDirectory settle-known
} -result {1 1}

test edges-fundamental {one edge in flight in each ring} -setup {
    set folder [makeDirectory settle-fundamental]
    startup $folder 20e-9
} -body {
    set figures [settle::measure [file join $folder startup.dat] [file join $folder startup.events]]
    list [format %.2f [dict get $figures main edges]] [format %.2f [dict get $figures half edges]]
} -cleanup {
    removeDirectory settle-fundamental
} -result {1.00 1.00}

test edges-third {a ring in its third mode shows three edges} -setup {
    set folder [makeDirectory settle-third]
    startup $folder 20e-9 20e-9 1 8e6 3
} -body {
    format %.2f [dict get [settle::measure [file join $folder startup.dat] [file join $folder startup.events]] main edges]
} -cleanup {
    removeDirectory settle-third
} -result {3.00}

test slew-known {known upward slews, main twice the half} -setup {
    set folder [makeDirectory settle-slew]
    startup $folder 20e-9 20e-9 1 8e6
} -body {
    set figures [settle::measure [file join $folder startup.dat] [file join $folder startup.events]]
    list [expr {abs([dict get $figures main slew] / 8e6 - 1) < 0.03}] [expr {abs([dict get $figures half slew] / 4e6 - 1) < 0.03}]
} -cleanup {
    removeDirectory settle-slew
} -result {1 1}

test slew-none {a supply that does not rise after the step fails} -setup {
    set folder [makeDirectory settle-flat]
    startup $folder 20e-9 20e-9 1 0
} -body {
    settle::measure [file join $folder startup.dat] [file join $folder startup.events]
} -cleanup {
    removeDirectory settle-flat
} -returnCodes error -match glob -result {*too little for a slew}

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
