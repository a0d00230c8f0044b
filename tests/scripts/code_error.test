# Tests of the whole-circuit code error figure
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts code_error.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

# ideal chain: ring phase, decode and count tracking
proc chain {rates samples {offset 0.37} {folded 0}} {
    set phase $offset
    set previous 0
    set count 0
    set levels {}
    foreach rate $rates {
        set counts {}
        for {set n 0} {$n < $samples} {incr n} {
            set phase [expr {$phase + $rate}]
            set index [expr {int(floor($phase)) % 30}]
            if {$folded} {
                set index [expr {min($index, 29 - $index)}]
            }
            set step [codeerror::fold [expr {$index - $previous - $count}]]
            set count [expr {round($count + $step)}]
            set previous $index
            lappend counts $count
        }
        lappend levels [dict create counts [lrange $counts 4 end] rate $rate]
    }
    return $levels
}

test fold-1 {fold keeps the range -15 to 15} -body {
    lmap x {16 -16 60.2 14 -15} {format %.3f [codeerror::fold $x]}
} -result {-14.000 14.000 0.200 14.000 -15.000}

test rate-1 {ring rate counts 30 steps a period} -body {
    # 2 ns ring period, 3.125 ns clock, 32 samples
    set crossings {}
    for {set k 0} {$k < 60} {incr k} {
        lappend crossings [expr {0.5e-9 + 2e-9 * $k}]
    }
    format %.6f [codeerror::rate $crossings 1e-9 [expr {1e-9 + 32 * 3.125e-9}] 32]
} -result 46.875000

test rate-2 {ring crossings that stop short of the window fail} -body {
    codeerror::rate {1e-9 3e-9 5e-9} 2e-9 9e-9 2
} -returnCodes error -match glob -result {ring crossings do not cover*}

test worst-offset {an offset of -60 steps passes} -body {
    set levels [chain {47.3 52.1 56.8} 36]
    set shifted {}
    foreach level $levels {
        set counts {}
        foreach count [dict get $level counts] {
            lappend counts [expr {$count - 60}]
        }
        lappend shifted [dict replace $level counts $counts]
    }
    expr {[codeerror::worst [list $shifted $levels]] < 0.1}
} -result 1

test worst-slip {a whole-turn slip between levels fails} -body {
    set levels [chain {47.3 52.1 56.8} 36]
    set counts {}
    foreach count [dict get [lindex $levels 2] counts] {
        lappend counts [expr {$count - 30}]
    }
    lset levels 2 [dict replace [lindex $levels 2] counts $counts]
    format %.1f [codeerror::worst [list $levels]]
} -result 30.0

test worst-jump {a count jump above 14 steps is the figure} -body {
    codeerror::worst [list [chain {47.3 52.1 56.8} 36]] {3 -2 16 1}
} -result 16.0

test worst-jump-14 {a jump of 14 steps is allowed} -body {
    expr {[codeerror::worst [list [chain {47.3 52.1 56.8} 36]] {14 -14}] < 0.1}
} -result 1

test worst-folded {a folded decode fails} -body {
    expr {[codeerror::worst [list [chain {47.3 52.1 56.8} 36 0.37 1]]] > 1}
} -result 1

test worst-rate-factor {a ring rate off by a factor of 2 fails} -body {
    set levels [chain {47.3 52.1 56.8} 36]
    set halved {}
    foreach level $levels {
        lappend halved [dict replace $level rate [expr {[dict get $level rate] / 2}]]
    }
    expr {[codeerror::worst [list $halved]] > 1}
} -result 1

test worst-order {unequal errors give the same worst in both orders} -body {
    set good [chain {47.3 52.1 56.8} 36]
    set bad $good
    lset bad 1 [dict replace [lindex $bad 1] rate [expr {[dict get [lindex $bad 1] rate] + 0.4}]]
    set bad2 $good
    lset bad2 2 [dict replace [lindex $bad2 2] rate [expr {[dict get [lindex $bad2 2] rate] - 0.25}]]
    set one [codeerror::worst [list $bad $bad2]]
    set two [codeerror::worst [list $bad2 $bad]]
    list [expr {$one == $two}] [expr {abs($one - 0.4) < 0.05}]
} -result {1 1}

test worst-two-levels {two levels are not a staircase} -body {
    codeerror::worst [list [chain {47.3 52.1} 36]]
} -returnCodes error -match glob -result {a staircase needs three levels*}

test measure-synthetic {the figure from synthetic waveforms, offset -60} -setup {
    set folder [makeDirectory synthetic-good]
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} -60
} -body {
    set figures [codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]]
    set rates {}
    foreach level [dict get $figures main] {
        lappend rates [format %.2f [dict get $level rate]]
    }
    list [expr {[dict get $figures code_error_lsb] < 0.1}] $rates [format %.2f [lindex [dict get $figures power] 1]]
} -cleanup {
    removeDirectory synthetic-good
} -result {1 {40.00 47.30 55.10} 4.20}

test measure-settling {a rate still settling in the window is matched over the decisions the counts hold} -setup {
    set folder [makeDirectory synthetic-settling]
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} 0 -1 6 15e-9
} -body {
    set aligned [dict get [codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]] code_error_lsb]
    set codeerror::latency 0
    set misaligned [dict get [codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]] code_error_lsb]
    set codeerror::latency 6
    list [expr {$aligned < 0.1}] [expr {$misaligned > 0.1}]
} -cleanup {
    set codeerror::latency 6
    removeDirectory synthetic-settling
} -result {1 1}

test measure-slip {a planted slip in the waveforms fails} -setup {
    set folder [makeDirectory synthetic-slip]
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} 0 2
} -body {
    expr {[dict get [codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]] code_error_lsb] > 1}
} -cleanup {
    removeDirectory synthetic-slip
} -result 1

test measure-missing {a missing waveform file fails} -body {
    codeerror::measure /nonexistent/whole.dat /nonexistent/whole.events
} -returnCodes error -match glob -result {no events file*}

test measure-garbled {a garbled waveform file fails} -setup {
    set folder [makeDirectory synthetic-garbled]
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} 0
    set channel [open [file join $folder whole.dat] a]
    puts $channel "1.0e-6 0.85 nan-ish 0 0 0 0 0"
    close $channel
} -body {
    codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]
} -cleanup {
    removeDirectory synthetic-garbled
} -returnCodes error -match glob -result {*is not a number}

test measure-column {a waveform file without the counts fails} -setup {
    set folder [makeDirectory synthetic-column]
    set channel [open [file join $folder whole.dat] w]
    puts $channel "time v(vin_drive) v(clk)"
    puts $channel "0 0.85 0"
    puts $channel "1e-9 0.85 1.2"
    close $channel
    set channel [open [file join $folder whole.events] w]
    puts $channel "record_start 0"
    puts $channel "settle 25e-9"
    close $channel
} -body {
    codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]
} -cleanup {
    removeDirectory synthetic-column
} -returnCodes error -match glob -result {*has no vector ph_main*}

cleanupTests
