# Tests of the ring frequency sweep figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts vco_span.tcl]

# a staircase of levels, each ring running at the frequency that hertz gives
proc sweep {path volts hertz} {
    set channel [open $path w]
    puts $channel "time v(vin_drive) v(ph_main)"
    set levelTime 40e-9
    set step 5e-12
    set phase 0.0
    set total [expr {[llength $volts] * $levelTime}]
    for {set k 0} {$k * $step <= $total} {incr k} {
        set t [expr {$k * $step}]
        set level [expr {min([llength $volts] - 1, int($t / $levelTime))}]
        set phase [expr {$phase + [lindex $hertz $level] * $step}]
        puts $channel [format "%.6e %.4f %.6f" $t [lindex $volts $level] [expr {0.4 + 0.4 * sin(2 * acos(-1) * $phase)}]]
    }
    close $channel
}

test frequency-1 {frequency from evenly spaced crossings} -body {
    set crossings {}
    for {set k 0} {$k < 40} {incr k} {
        lappend crossings [expr {1e-9 + 2e-9 * $k}]
    }
    format %.4g [vcospan::frequency $crossings 0 60e-9]
} -result 5e+08

test frequency-few {too few periods fail} -body {
    vcospan::frequency {1e-9 3e-9 5e-9} 0 10e-9
} -returnCodes error -match glob -result {3 ring periods*}

test figures-rising {a rising curve has no falling step} -body {
    set figures [vcospan::figures {{0.75 3e8} {0.85 4.5e8} {0.95 6e8}}]
    list [dict get $figures span_ratio] [dict get $figures falling_steps]
} -result {2.0 0}

test figures-fall-first {a fall at the start is counted} -body {
    dict get [vcospan::figures {{0.75 3e8} {0.76 2.9e8} {0.77 3.2e8} {0.78 3.3e8}}] falling_steps
} -result 1

test figures-fall-last {a fall at the end is counted, and a flat step too} -body {
    dict get [vcospan::figures {{0.75 3e8} {0.76 3.1e8} {0.77 3.1e8} {0.78 3.0e8}}] falling_steps
} -result 2

test measure-sweep {span and steps from synthetic waveforms} -setup {
    set folder [makeDirectory sweep-good]
    sweep [file join $folder vco.dat] {0.75 0.80 0.85 0.90 0.95} {3.0e8 3.6e8 4.3e8 5.1e8 6.0e8}
} -body {
    lassign [vcospan::measure [file join $folder vco.dat]] curve figures
    list [format %.3f [dict get $figures span_ratio]] [dict get $figures falling_steps] [format %.4g [lindex $curve 2 1]]
} -cleanup {
    removeDirectory sweep-good
} -result {2.000 0 4.3e+08}

test measure-dip {a dip in synthetic waveforms is found} -setup {
    set folder [makeDirectory sweep-dip]
    sweep [file join $folder vco.dat] {0.75 0.80 0.85 0.90 0.95} {3.0e8 3.6e8 3.5e8 5.1e8 6.0e8}
} -body {
    dict get [lindex [vcospan::measure [file join $folder vco.dat]] 1] falling_steps
} -cleanup {
    removeDirectory sweep-dip
} -result 1

test measure-missing {a missing file fails} -body {
    vcospan::measure /nonexistent/vco.dat
} -returnCodes error -match glob -result {no waveform file*}

test measure-garbled {a file without the ring phase fails} -setup {
    set folder [makeDirectory sweep-garbled]
    set channel [open [file join $folder vco.dat] w]
    puts $channel "time v(vin_drive)"
    puts $channel "0 0.75"
    puts $channel "1e-9 0.75"
    close $channel
} -body {
    vcospan::measure [file join $folder vco.dat]
} -cleanup {
    removeDirectory sweep-garbled
} -returnCodes error -match glob -result {*has no vector ph_main*}

cleanupTests
