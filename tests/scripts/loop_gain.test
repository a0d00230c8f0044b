# Tests of the loop gain and phase margin figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts loop_gain.tcl]

# T(s) = t0 / ((1 + s/p1) (1 + s/p2)), as a list of {re im} at f
proc model {t0 p1 p2 f} {
    set w [expr {2 * acos(-1) * $f}]
    # 1/((1 + j w/p1)(1 + j w/p2)) = 1/((1 - w^2/(p1 p2)) + j w (1/p1 + 1/p2))
    set a [expr {1 - $w * $w / ($p1 * $p2)}]
    set b [expr {$w * (1 / $p1 + 1 / $p2)}]
    set d [expr {$a * $a + $b * $b}]
    return [list [expr {$t0 * $a / $d}] [expr {-$t0 * $b / $d}]]
}

# Phase margin of the model by bisection on |T| = 1.
proc exact {t0 p1 p2} {
    set low 1e3
    set high 1e10
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [model $t0 $p1 $p2 $middle] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [model $t0 $p1 $p2 $low] re im
    return [list $low [expr {180 + atan2($im, $re) * 180 / acos(-1)}]]
}

# Tones injected into two loops, main with gain t0 p1 p2 and half with its own:
# y = v / (1 + T), x = -T v / (1 + T), plus ring ripple on x.
proc inject {folder main half tones {windowStop 300e-9}} {
    set events [open [file join $folder loop.events] w]
    puts $events "window_start 100e-9"
    puts $events "window_stop $windowStop"
    set index 0
    foreach tone $tones {
        puts $events "tone[incr index] $tone"
    }
    close $events
    set channel [open [file join $folder loop.dat] w]
    puts $channel "time v(x_main) v(y_main) v(x_half) v(y_half)"
    set main [parts {*}$main $tones]
    set half [parts {*}$half $tones]
    set last [expr {round(($windowStop + 10e-9) / 20e-12)}]
    for {set k 0} {$k <= $last} {incr k} {
        set t [expr {$k * 20e-12}]
        puts $channel [format "%.5e %s %s" $t [sample $main $t] [sample $half $t]]
    }
    close $channel
}

proc parts {t0 p1 p2 tones} {
    set parts {}
    foreach tone $tones {
        lassign [model $t0 $p1 $p2 $tone] tr ti
        set dr [expr {1 + $tr}]
        set di $ti
        set d [expr {$dr * $dr + $di * $di}]
        set yr [expr {$dr / $d}]
        set yi [expr {-$di / $d}]
        set xr [expr {-($tr * $yr - $ti * $yi)}]
        set xi [expr {-($tr * $yi + $ti * $yr)}]
        lappend parts [list $tone $xr $xi $yr $yi]
    }
    return $parts
}

proc sample {parts t} {
    set pi2 [expr {2 * acos(-1)}]
    set x [expr {0.85 + 3e-3 * sin($pi2 * 563e6 * $t)}]
    set y 0.85
    foreach part $parts {
        lassign $part f xr xi yr yi
        set c [expr {cos($pi2 * $f * $t)}]
        set s [expr {sin($pi2 * $f * $t)}]
        set x [expr {$x + 2e-3 * ($xr * $c - $xi * $s)}]
        set y [expr {$y + 2e-3 * ($yr * $c - $yi * $s)}]
    }
    return [format "%.9f %.9f" $x $y]
}

set tones {5e6 10e6 20e6 30e6 40e6 50e6 60e6 70e6 80e6}
set pole [expr {2 * acos(-1) * 1e5}]

test margin-two-pole {crossover and margin of two two-pole loops, each channel its own} -setup {
    set folder [makeDirectory loop-two-pole]
    inject $folder [list 300 $pole [expr {2 * acos(-1) * 40e6}]] [list 300 $pole [expr {2 * acos(-1) * 80e6}]] $tones
} -body {
    set result [loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]]
    set found {}
    foreach channel {main half} second {40e6 80e6} {
        set margin [lindex [dict get $result $channel] 1]
        lassign [exact 300 $pole [expr {2 * acos(-1) * $second}]] crossover phase
        lappend found [expr {abs([lindex $margin 0] / $crossover - 1) < 0.05}] \
            [expr {abs([lindex $margin 1] - $phase) < 2}] [format %.0f $phase]
    }
    set found
} -cleanup {
    removeDirectory loop-two-pole
} -result {1 1 58 1 1 71}

test margin-swapped {the channels keep their own margins when the better loop is main} -setup {
    set folder [makeDirectory loop-swapped]
    inject $folder [list 300 $pole [expr {2 * acos(-1) * 80e6}]] [list 300 $pole [expr {2 * acos(-1) * 40e6}]] $tones
} -body {
    set result [loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]]
    set main [lindex [dict get $result main] 1 1]
    set half [lindex [dict get $result half] 1 1]
    list [expr {abs($main - [lindex [exact 300 $pole [expr {2 * acos(-1) * 80e6}]] 1]) < 2}] \
        [expr {abs($half - [lindex [exact 300 $pole [expr {2 * acos(-1) * 40e6}]] 1]) < 2}]
} -cleanup {
    removeDirectory loop-swapped
} -result {1 1}

test measure-broken-window {a window that cuts a tone short fails} -setup {
    set folder [makeDirectory loop-cut]
    inject $folder [list 300 $pole [expr {2 * acos(-1) * 40e6}]] [list 300 $pole [expr {2 * acos(-1) * 40e6}]] $tones 295e-9
} -body {
    loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]
} -cleanup {
    removeDirectory loop-cut
} -returnCodes error -match glob -result {*not a whole number}

test margin-sign {a loop of the wrong sign fails} -body {
    loopgain::margin {{1e7 -1 5} {2e7 -2 -0.5} {3e7 -0.5 -0.5}}
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-unwrap {phase is unwrapped past -180 degrees} -body {
    # phases 0, -120, -200 (given as +160), -250
    set points {}
    foreach {f m p} {1e7 10 0 2e7 4 -120 3e7 0.8 160 4e7 0.3 110} {
        set r [expr {$p * acos(-1) / 180}]
        lappend points [list $f [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    format %.1f [lindex [loopgain::margin $points] 1]
} -result {-8.9}

test margin-no-crossing {a loop gain above one at every tone fails} -body {
    loopgain::margin {{1e7 10 0} {2e7 5 -1} {3e7 2 -1}}
} -returnCodes error -match glob -result {*does not cross one*}

# GBW of 7 MHz: the gain is below one at 10 MHz, and the 5 MHz tone still finds the crossover
test margin-below-ten {a crossover under the 10 MHz tone is found from the 5 MHz tone} -setup {
    set folder [makeDirectory loop-low]
    inject $folder [list 70 $pole [expr {2 * acos(-1) * 20e6}]] [list 70 $pole [expr {2 * acos(-1) * 20e6}]] $tones
} -body {
    set gains [lindex [dict get [loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]] main] 0]
    set margin [lindex [dict get [loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]] main] 1]
    lassign [exact 70 $pole [expr {2 * acos(-1) * 20e6}]] crossover phase
    lassign [lindex $gains 1] frequency re im
    list [expr {$frequency == 10e6 && hypot($re, $im) < 1}] [expr {abs([lindex $margin 0] / $crossover - 1) < 0.05}] \
        [expr {abs([lindex $margin 1] - $phase) < 2}] [format %.0f $phase]
} -cleanup {
    removeDirectory loop-low
} -result {1 1 1 72}

test margin-below-lowest {a loop gain below one at the lowest tone fails} -body {
    loopgain::margin {{5e6 0.8 -0.2} {1e7 0.5 -0.3} {2e7 0.2 -0.2}}
} -returnCodes error -match glob -result {*below one at the lowest tone (5e6 Hz)*}

# The script prints main's figures and its tone table, then fails on the half channel.
test script-one-channel-fails {a channel with no crossing fails the run after both tables are printed} -setup {
    set folder [makeDirectory loop-script]
    inject $folder [list 300 $pole [expr {2 * acos(-1) * 40e6}]] [list 0.5 $pole [expr {2 * acos(-1) * 40e6}]] $tones
} -body {
    set script [file join [file dirname [info script]] .. .. scripts loop_gain.tcl]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $script 2>@1} output]
    list $code [regexp {pm_deg = 5[0-9.]+} $output] [regexp {half buffer:\n\s+5\.0 MHz} $output] \
        [regexp {half buffer: the loop gain is below one} $output]
} -cleanup {
    removeDirectory loop-script
} -result {1 1 1 1}

test measure-garbled {a garbled waveform line fails} -setup {
    set folder [makeDirectory loop-garbled]
    inject $folder [list 300 $pole [expr {2 * acos(-1) * 40e6}]] [list 300 $pole [expr {2 * acos(-1) * 40e6}]] $tones
    set channel [open [file join $folder loop.dat] a]
    puts $channel "3.1e-07 0.85 0.8x5 0.85 0.85"
    close $channel
} -body {
    loopgain::measure [file join $folder loop.dat] [file join $folder loop.events]
} -cleanup {
    removeDirectory loop-garbled
} -returnCodes error -match glob -result {*is not a number}

# magnitude and phase in degrees to {frequency re im}
proc polar {table} {
    set points {}
    foreach {f m p} $table {
        set r [expr {$p * acos(-1) / 180}]
        lappend points [list $f [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    return $points
}

# falls at 7.1 MHz with 70 degrees and at 23.2 MHz with 42.6, then 40 and 72.6 degrees
test margin-two-falls {of two crossovers the one with less margin is kept, in either order} -body {
    set first [loopgain::margin [polar {5e6 2 -100 1e7 0.5 -120 2e7 1.5 -130 3e7 0.5 -150}]]
    set second [loopgain::margin [polar {5e6 2 -130 1e7 0.5 -150 2e7 1.5 -100 3e7 0.5 -120}]]
    list [format %.1f [lindex $first 1]] [format %.1f [expr {[lindex $first 0] / 1e6}]] \
        [format %.1f [lindex $second 1]] [format %.1f [expr {[lindex $second 0] / 1e6}]]
} -result {42.6 23.2 40.0 7.1}

test measure-missing {a missing file fails} -body {
    loopgain::measure /nonexistent/loop.dat /nonexistent/loop.events
} -returnCodes error -match glob -result {no events file*}

cleanupTests
