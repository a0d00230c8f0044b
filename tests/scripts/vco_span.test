# Tests of the ring frequency sweep figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts vco_span.tcl]

# A staircase from 80 ns, 25 ns a level, with each ring at the frequency that its list gives for
# the level. Each level's first 5 ns run 10 % slow, as if still settling.
proc sweep {folder volts main half} {
    set events [open [file join $folder vco.events] w]
    puts $events "start 80e-9\nlevel 25e-9\ncount [llength $volts]\nwindow 9.375e-9\nguard 3.125e-9\nvcm 0.85"
    close $events
    set channel [open [file join $folder vco.dat] w]
    puts $channel "time v(vin_drive) ph_main ph_half"
    set step 10e-12
    set total [expr {80e-9 + [llength $volts] * 25e-9 + 3e-9}]
    set phase(main) 0.0
    set phase(half) 0.0
    for {set k 0} {$k * $step <= $total} {incr k} {
        set t [expr {$k * $step}]
        set level [expr {max(0, min([llength $volts] - 1, int(($t - 80e-9) / 25e-9)))}]
        set into [expr {$t - 80e-9 - $level * 25e-9}]
        set row [format "%.6e %.4f" $t [lindex $volts $level]]
        foreach ring {main half} {
            set hertz [lindex [set $ring] $level]
            if {$into >= 0 && $into < 5e-9} {
                set hertz [expr {0.9 * $hertz}]
            }
            set phase($ring) [expr {$phase($ring) + $hertz * $step}]
            append row [format " %.6f" [expr {0.4 + 0.4 * sin(2 * acos(-1) * $phase($ring))}]]
        }
        puts $channel $row
    }
    close $channel
}

# 21 levels 0.75 to 0.95 V on a curve of up to fifth order, plus extra at one level
proc levels {} {
    set volts {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend volts [expr {0.75 + 0.01 * $k}]
    }
    return $volts
}
proc curve {volts scale {bump -1} {extra 0}} {
    set hertz {}
    set index 0
    foreach v $volts {
        set x [expr {($v - 0.85) / 0.1}]
        set f [expr {$scale * (5.4e8 + 1.9e8 * $x + 1.0e7 * $x * $x - 3e6 * $x ** 5)}]
        if {$index == $bump} {
            set f [expr {$f + $extra}]
        }
        lappend hertz $f
        incr index
    }
    return $hertz
}

test phase-between {phase between evenly spaced edges} -body {
    format %.3f [vcospan::phase_at {1e-9 3e-9 5e-9 7e-9} 4e-9]
} -result 1.500

test phase-outside {a time past the last edge fails} -body {
    vcospan::phase_at {1e-9 3e-9 5e-9} 6e-9
} -returnCodes error -match glob -result {no ring crossing*}

test frequency-known {frequency from the phase advance over a window that cuts periods} -body {
    set crossings {}
    for {set k 0} {$k < 40} {incr k} {
        lappend crossings [expr {1e-9 + 2e-9 * $k}]
    }
    format %.4g [vcospan::frequency $crossings 2.3e-9 31.7e-9]
} -result 5e+08

test figures-fall-first {a fall at the start is counted} -body {
    set curve {}
    foreach v [levels] f [curve [levels] 1.0 1 -2e8] {
        lappend curve [list $v $f]
    }
    dict get [vcospan::figures $curve 0.85] falling_steps
} -result 1

test figures-fall-last {a fall at the end is counted, and a flat step too} -body {
    set curve {}
    foreach v [levels] f [curve [levels] 1.0] {
        lappend curve [list $v $f]
    }
    lset curve end 1 [lindex $curve end-1 1]
    lset curve end-2 1 [expr {[lindex $curve end-3 1] - 1e6}]
    dict get [vcospan::figures $curve 0.85] falling_steps
} -result 2

test figures-few {a sweep too short for the fit fails} -body {
    vcospan::figures {{0.75 3e8} {0.85 4.5e8} {0.95 6e8}} 0.85
} -returnCodes error -match glob -result {*too few*}

test misfit-fifth {a fifth-order curve is fitted exactly} -body {
    set curve {}
    foreach v [levels] f [curve [levels] 1.0] {
        lappend curve [list $v $f]
    }
    expr {[vcospan::misfit $curve 0.85] < 1e-6}
} -result 1

test misfit-odd-point {a level off the curve between fitted levels is found} -body {
    set curve {}
    foreach v [levels] f [curve [levels] 1.0 7 3.74e5] {
        lappend curve [list $v $f]
    }
    # 0.374 MHz against a span of 374 MHz
    format %.3f [vcospan::misfit $curve 0.85]
} -result 0.100

test measure-both {span, steps and misfit of both rings, the half ring slower} -setup {
    set folder [makeDirectory sweep-both]
    sweep $folder [levels] [curve [levels] 1.0] [curve [levels] 0.8 12 -1e8]
} -body {
    set result [vcospan::measure [file join $folder vco.dat] [file join $folder vco.events]]
    set main [lindex [dict get $result main] 1]
    set half [lindex [dict get $result half] 1]
    set expected [expr {[lindex [curve [levels] 1.0] end] / [lindex [curve [levels] 1.0] 0]}]
    list [expr {abs([dict get $main span_ratio] / $expected - 1) < 1e-4}] [dict get $main falling_steps] \
        [expr {[dict get $main misfit_pct] < 0.01}] [dict get $half falling_steps] \
        [format %.4g [lindex [dict get $result half] 0 12 1]]
} -cleanup {
    removeDirectory sweep-both
} -result {1 0 1 1 3.627e+08}

# The end levels only: 0.75 V from 80 ns, a gap of 40 ns in which the ring runs at the gap's
# frequency, then 0.95 V, 25 ns a level, each level's first 5 ns 10 % slow.
proc ends {folder main half gap} {
    set events [open [file join $folder vco.events] w]
    puts $events "start 80e-9\nlevel 25e-9\ngap 40e-9\ncount 2\nwindow 9.375e-9\nguard 3.125e-9\nvcm 0.85"
    close $events
    set channel [open [file join $folder vco.dat] w]
    puts $channel "time v(vin_drive) ph_main ph_half"
    set step 10e-12
    set phase(main) 0.0
    set phase(half) 0.0
    for {set k 0} {$k * $step <= 173e-9} {incr k} {
        set t [expr {$k * $step}]
        if {$t < 105e-9} {
            set level 0
            set into [expr {$t - 80e-9}]
            set volts 0.75
        } elseif {$t < 145e-9} {
            set level gap
            set into -1
            set volts 0.94
        } else {
            set level 1
            set into [expr {$t - 145e-9}]
            set volts 0.95
        }
        set row [format "%.6e %.4f" $t $volts]
        foreach ring {main half} {
            set hertz [expr {$level eq "gap" ? $gap : [lindex [set $ring] $level]}]
            if {$into >= 0 && $into < 5e-9} {
                set hertz [expr {0.9 * $hertz}]
            }
            set phase($ring) [expr {$phase($ring) + $hertz * $step}]
            append row [format " %.6f" [expr {0.4 + 0.4 * sin(2 * acos(-1) * $phase($ring))}]]
        }
        puts $channel $row
    }
    close $channel
}

test measure-ends {span of both rings from the end levels alone, read after the gap} -setup {
    set folder [makeDirectory sweep-ends]
    ends $folder {3.2e8 6.8e8} {3.0e8 4.5e8} 1.2e9
} -body {
    set result [vcospan::measure [file join $folder vco.dat] [file join $folder vco.events]]
    list [format %.4f [dict get [lindex [dict get $result main] 1] span_ratio]] \
        [format %.4f [dict get [lindex [dict get $result half] 1] span_ratio]] \
        [dict keys [lindex [dict get $result main] 1]]
} -cleanup {
    removeDirectory sweep-ends
} -result {2.1250 1.5000 span_ratio}

test span-falling {end levels out of order fail} -body {
    vcospan::span {{0.95 6e8} {0.75 3e8}}
} -returnCodes error -match glob -result {*not in rising order*}

test span-three {the span alone takes exactly two levels} -body {
    vcospan::span {{0.75 3e8} {0.85 4.5e8} {0.95 6e8}}
} -returnCodes error -match glob -result {*exactly the two end levels*}

test measure-missing {a missing events file fails} -body {
    vcospan::measure /nonexistent/vco.dat /nonexistent/vco.events
} -returnCodes error -match glob -result {no events file*}

test measure-garbled {a file without the half ring fails} -setup {
    set folder [makeDirectory sweep-garbled]
    set channel [open [file join $folder vco.dat] w]
    puts $channel "time v(vin_drive) ph_main"
    puts $channel "0 0.75 0"
    puts $channel "1e-9 0.75 0.8"
    close $channel
    set channel [open [file join $folder vco.events] w]
    puts $channel "start 0\nlevel 1e-9\ncount 1\nwindow 1e-10\nguard 0\nvcm 0.85"
    close $channel
} -body {
    vcospan::measure [file join $folder vco.dat] [file join $folder vco.events]
} -cleanup {
    removeDirectory sweep-garbled
} -returnCodes error -match glob -result {*has no vector ph_half*}

cleanupTests
