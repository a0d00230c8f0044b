# Tests of the latch decision time and energy figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts latch_decision.tcl]

# Five edges of signs -1 +1 -1 +1 -1 at 1.08 V. The latch clock reaches 50 % 85 ps after each
# edge, q crosses 50 % decisions(k) after that (an empty entry leaves q where it was), and the
# latch draws currents(k) during the clock-high half period.
proc latchrun {folder decisions currents {signs {-1 1 -1 1 -1}} {inputSigns ""}} {
    if {$inputSigns eq ""} {
        set inputSigns $signs
    }
    set period 3.125e-9
    set start 0.1e-9
    set supply 1.08
    set events [open [file join $folder latch.events] w]
    puts $events "edge_start $start"
    puts $events "period $period"
    puts $events "count 5"
    puts $events "supply $supply"
    foreach sign $signs k {0 1 2 3 4} common {0.86 0.86 0.86 0.09 0.09} {
        puts $events "sign$k $sign"
        puts $events "common$k $common"
    }
    close $events

    # q after each edge: the level it ramps to and the time of its 50 % crossing
    set level 0.0
    set moves {}
    foreach k {0 1 2 3 4} sign $signs decision [concat 0.2e-9 $decisions] {
        if {$decision ne ""} {
            set to [expr {$sign > 0 ? $supply : 0.0}]
            if {$to != $level} {
                lappend moves [list [expr {$start + $k * $period + 85e-12 + $decision}] $level $to]
                set level $to
            }
        }
    }

    set channel [open [file join $folder latch.dat] w]
    puts $channel "time v(clkl) v(q0) v(ph0) v(ph1) supply_current"
    set stop [expr {$start + 5 * $period}]
    set steps [expr {int(round($stop / 2e-12))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 2e-12}]
        set k [expr {int(floor(($t - $start - 60e-12) / $period))}]
        set within [expr {$t - $start - 60e-12 - $k * $period}]
        if {$k < 0} {
            set clock 0.0
        } elseif {$within < 50e-12} {
            set clock [expr {$supply * $within / 50e-12}]
        } elseif {$within < 0.5 * $period} {
            set clock $supply
        } elseif {$within < 0.5 * $period + 50e-12} {
            set clock [expr {$supply * (1 - ($within - 0.5 * $period) / 50e-12)}]
        } else {
            set clock 0.0
        }
        set current 0.0
        if {$k >= 1 && $within >= 0 && $within < 0.5 * $period} {
            set current [lindex $currents [expr {$k - 1}]]
        }
        set q 0.0
        foreach move $moves {
            lassign $move crossing from to
            set fraction [expr {min(1.0, max(0.0, ($t - $crossing) / 20e-12 + 0.5))}]
            if {$t >= $crossing - 10e-12} {
                set q [expr {$from + $fraction * ($to - $from)}]
            }
        }
        # the input for edge k is set half a period before it
        set input [expr {min(4, max(0, int(floor(($t - $start + 0.5 * $period) / $period))))}]
        set sign [lindex $inputSigns $input]
        puts $channel [format "%.4e %.5f %.5f %.6f %.6f %.6e" $t $clock $q \
                           [expr {0.86 + 0.5e-3 * $sign}] [expr {0.86 - 0.5e-3 * $sign}] $current]
    }
    close $channel
}

proc figures {folder} {
    set result [latch::measure [file join $folder latch.dat] [file join $folder latch.events]]
    return [list [format %.3f [expr {[dict get $result worst] * 1e9}]] [format %.0f [expr {[dict get $result energy] * 1e15}]]]
}

# 100 uA for half of 3.125 ns at 1.08 V is 169 fJ
test latch-worst-rising {the slowest edge is picked, a rising one early} -setup {
    set folder [makeDirectory latch-rising]
    latchrun $folder {0.55e-9 0.40e-9 0.30e-9 0.45e-9} {100e-6 20e-6 50e-6 30e-6}
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-rising
} -result {0.550 169}

test latch-worst-falling {the slowest edge is picked, a falling one late} -setup {
    set folder [makeDirectory latch-falling]
    latchrun $folder {0.30e-9 0.40e-9 0.45e-9 0.55e-9} {20e-6 30e-6 50e-6 100e-6}
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-falling
} -result {0.550 169}

test latch-edges {each edge keeps its own sign and time} -setup {
    set folder [makeDirectory latch-edges]
    latchrun $folder {0.50e-9 0.20e-9 0.35e-9 0.25e-9} {10e-6 20e-6 30e-6 40e-6}
} -body {
    set result [latch::measure [file join $folder latch.dat] [file join $folder latch.events]]
    lmap edge [dict get $result edges] {
        list [dict get $edge sign] [format %.3f [expr {[dict get $edge seconds] * 1e9}]] [dict get $edge state]
    }
} -cleanup {
    removeDirectory latch-edges
} -result {{1 0.500 decided} {-1 0.200 decided} {1 0.350 decided} {-1 0.250 decided}}

test latch-undecided {q that never moves counts as the whole period} -setup {
    set folder [makeDirectory latch-undecided]
    latchrun $folder {0.30e-9 {} 0.30e-9 0.30e-9} {20e-6 20e-6 20e-6 20e-6}
} -body {
    set result [latch::measure [file join $folder latch.dat] [file join $folder latch.events]]
    list [format %.3f [expr {[dict get $result worst] * 1e9}]] [lmap edge [dict get $result edges] {dict get $edge state}]
} -cleanup {
    removeDirectory latch-undecided
} -result {3.125 {decided undecided unmoved decided}}

test latch-swapped-input {an input against its listed sign fails} -setup {
    set folder [makeDirectory latch-swapped]
    latchrun $folder {0.30e-9 0.30e-9 0.30e-9 0.30e-9} {20e-6 20e-6 20e-6 20e-6} {-1 1 -1 1 -1} {-1 1 1 1 -1}
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-swapped
} -returnCodes error -match glob -result {edge 2: ph0 - ph1 is *against its sign -1}

test latch-repeated-sign {two edges of one sign fail} -setup {
    set folder [makeDirectory latch-repeated]
    latchrun $folder {0.30e-9 0.30e-9 0.30e-9 0.30e-9} {20e-6 20e-6 20e-6 20e-6} {-1 1 1 -1 1}
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-repeated
} -returnCodes error -match glob -result {edge 2 repeats the sign*}

test latch-garbled {an unreadable data line fails} -setup {
    set folder [makeDirectory latch-garbled]
    latchrun $folder {0.30e-9 0.30e-9 0.30e-9 0.30e-9} {20e-6 20e-6 20e-6 20e-6}
    set channel [open [file join $folder latch.dat] a]
    puts $channel "1.6e-08 1.08 0.0 0.86 0.86 nan(ind)"
    close $channel
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-garbled
} -returnCodes error -match glob -result {*is not a number}

test latch-no-sign {an events file without an edge's sign fails} -setup {
    set folder [makeDirectory latch-no-sign]
    latchrun $folder {0.30e-9 0.30e-9 0.30e-9 0.30e-9} {20e-6 20e-6 20e-6 20e-6}
    set channel [open [file join $folder latch.events] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder latch.events] w]
    puts $channel [join [lsearch -all -inline -not $lines sign3*] \n]
    close $channel
} -body {
    figures $folder
} -cleanup {
    removeDirectory latch-no-sign
} -returnCodes error -result {the events file has no sign3}

test latch-missing {missing files fail} -body {
    latch::measure /nonexistent/latch.dat /nonexistent/latch.events
} -returnCodes error -match glob -result {no events file*}

cleanupTests
