# Tests of the array bench's judgement: every decision against the sign of its pair at the latch's
# own sampling instant, near-ties, apertures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts array_decisions.tcl]

# A 15-stage ring of 0.95 V, 66 ps per stage (a 1.98 ns period), whose phases rise in 120 ps and
# fall in 40 ps, so that adjacent phases cross low when ph[k] rises and high when it falls.
namespace eval ring {
    variable stage 66e-12
    variable rise 120e-12
    variable fall 40e-12
    variable swing 0.95
    variable period 3.125e-9
    variable start 0.1e-9
    variable step 5e-12
}

# Phase k at time t: ph0 rises at multiples of the ring period; each stage inverts and delays,
# which for a square wave is a shift by half the ring period, so every phase keeps its ramps.
proc ring::phase {k t} {
    variable stage
    variable rise
    variable fall
    variable swing
    set ringPeriod [expr {30 * $stage}]
    set halfPeriod [expr {15 * $stage}]
    set shift [expr {$k * $stage + ($k % 2 ? $halfPeriod : 0)}]
    set local [expr {fmod($t - $shift + 100 * $ringPeriod, $ringPeriod)}]
    if {$local < 0.5 * $rise} {
        set s [expr {0.5 + $local / $rise}]
    } elseif {$local < $halfPeriod - 0.5 * $fall} {
        set s 1.0
    } elseif {$local < $halfPeriod + 0.5 * $fall} {
        set s [expr {0.5 - ($local - $halfPeriod) / $fall}]
    } elseif {$local < $ringPeriod - 0.5 * $rise} {
        set s 0.0
    } else {
        set s [expr {0.5 + ($local - $ringPeriod) / $rise}]
    }
    return [expr {$swing * $s}]
}

proc ring::clock {t} {
    variable period
    variable start
    set n [expr {int(floor(($t - $start) / $period))}]
    set within [expr {$t - $start - $n * $period}]
    if {$n < 0} {
        return 0.0
    }
    if {$within < 50e-12} {
        return [expr {1.2 * $within / 50e-12}]
    } elseif {$within < 0.5 * $period} {
        return 1.2
    } elseif {$within < 0.5 * $period + 50e-12} {
        return [expr {1.2 * (1 - ($within - 0.5 * $period) / 50e-12)}]
    }
    return 0.0
}

# Writes array.dat and array.events: clocks from skip to skip + count - 1 are judged. Each latch
# decides the sign of its pair at upper (ps) after the clock's 50 % crossing when its pair crosses
# above 0.475 V in the window, at lower otherwise. Options:
#   force {{clock latch level} ...}    q's level for that decision, whatever the rule gives
#   hold {{clock latch millivolts}}    ph[latch + 1] = ph[latch] - millivolts from a period before
#                                      that clock to its end
#   drop NAME                          leave a column out
proc arrayrun {folder args} {
    set options [dict merge {upper 75 lower 60 skip 1 count 6 force {} hold {} drop {}} $args]
    set period $ring::period
    set start $ring::start
    set skip [dict get $options skip]
    set count [dict get $options count]
    set stop [expr {($skip + $count + 1) * $period + 0.1e-9}]
    set steps [expr {int(round($stop / $ring::step))}]
    set times {}
    set phases [lrepeat 15 {}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * $ring::step}]
        lappend times $t
        for {set k 0} {$k < 15} {incr k} {
            lset phases $k end+1 [ring::phase $k $t]
        }
    }
    foreach entry [dict get $options hold] {
        lassign $entry n k millivolts
        set edge [expr {$start + $n * $period + 25e-12}]
        set next [expr {($k + 1) % 15}]
        set i 0
        foreach t $times {
            if {$t >= $edge - $period && $t <= $edge + $period} {
                lset phases $next $i [expr {[lindex $phases $k $i] - 1e-3 * $millivolts}]
            }
            incr i
        }
    }
    # decisions by the rule, clock 50 % at 25 ps after each nominal edge
    set levels {}
    for {set n 0} {$n < $skip + $count + 1} {incr n} {
        set edge [expr {$start + $n * $period + 25e-12}]
        set row {}
        for {set k 0} {$k < 15} {incr k} {
            set next [expr {($k + 1) % 15}]
            set kind upper
            set previous ""
            for {set a 0} {$a <= 400} {incr a} {
                set t [expr {$edge + $a * 1e-12}]
                set i [expr {int(floor($t / $ring::step))}]
                set f [expr {($t - $i * $ring::step) / $ring::step}]
                set p [expr {(1 - $f) * [lindex $phases $k $i] + $f * [lindex $phases $k $i+1]}]
                set m [expr {(1 - $f) * [lindex $phases $next $i] + $f * [lindex $phases $next $i+1]}]
                if {$previous ne "" && ($previous < 0) != ($p - $m < 0)} {
                    set kind [expr {$p + $m > 0.95 ? "upper" : "lower"}]
                    break
                }
                set previous [expr {$p - $m}]
            }
            set t [expr {$edge + 1e-12 * [dict get $options $kind]}]
            set i [expr {int(floor($t / $ring::step))}]
            set f [expr {($t - $i * $ring::step) / $ring::step}]
            set p [expr {(1 - $f) * [lindex $phases $k $i] + $f * [lindex $phases $k $i+1]}]
            set m [expr {(1 - $f) * [lindex $phases $next $i] + $f * [lindex $phases $next $i+1]}]
            lappend row [expr {$p > $m ? 1.2 : 0.0}]
        }
        lappend levels $row
    }
    foreach entry [dict get $options force] {
        lassign $entry n k level
        lset levels $n $k $level
    }
    set names [list time v(clk) v(vreg_main)]
    for {set k 0} {$k < 15} {incr k} {
        lappend names v(ph_main$k)
    }
    for {set k 0} {$k < 15} {incr k} {
        lappend names v(q$k)
    }
    set keep [lmap name $names {expr {$name ni [dict get $options drop]}}]
    set channel [open [file join $folder array.dat] w]
    puts $channel [join [lmap name $names on $keep {expr {$on ? $name : [continue]}}]]
    set i 0
    foreach t $times {
        # q takes each clock's decision 0.3 ns after it
        set n [expr {max(0, int(floor(($t - $start - 0.3e-9) / $period)))}]
        set row [list [format %.4e $t] [format %.4f [ring::clock $t]] 0.95]
        for {set k 0} {$k < 15} {incr k} {
            lappend row [format %.6f [lindex $phases $k $i]]
        }
        for {set k 0} {$k < 15} {incr k} {
            lappend row [lindex $levels $n $k]
        }
        puts $channel [join [lmap value $row on $keep {expr {$on ? $value : [continue]}}]]
        incr i
    }
    close $channel
    set channel [open [file join $folder array.events] w]
    puts $channel "edge_start $start"
    puts $channel "period $period"
    puts $channel "skip $skip"
    puts $channel "count $count"
    puts $channel "supply 1.2"
    close $channel
}

proc lseq21 {} {
    set result {}
    for {set i 0} {$i < 21} {incr i} {
        lappend result $i
    }
    return $result
}

proc judge {folder} {
    array::measure [file join $folder array.dat] [file join $folder array.events]
}

proc brackets {result} {
    lmap crossing {upper lower} {
        set aperture [dict get $result apertures $crossing]
        list [format %.0f [expr {[dict get $aperture low] * 1e12}]] [format %.0f [expr {[dict get $aperture high] * 1e12}]]
    }
}

test array-ideal {a latch that samples at 75 ps (upper) and 60 ps (lower) is never wrong, and both instants lie in their apertures} -setup {
    set folder [makeDirectory array-ideal]
    arrayrun $folder
} -body {
    set result [judge $folder]
    lassign [brackets $result] upper lower
    list [llength [dict get $result wrong]] [llength [dict get $result ties]] \
        [expr {[lindex $upper 0] <= 75 && 75 <= [lindex $upper 1]}] \
        [expr {[lindex $lower 0] <= 60 && 60 <= [lindex $lower 1]}] \
        [expr {[lindex $upper 1] < 400 && [lindex $lower 1] < 400}]
} -cleanup {
    removeDirectory array-ideal
} -result {0 0 1 1 1}

test array-count {every decision of every latch is judged} -setup {
    set folder [makeDirectory array-count]
    arrayrun $folder count 4
} -body {
    dict get [judge $folder] decisions
} -cleanup {
    removeDirectory array-count
} -result 60

test array-steady-wrong {a decision against a pair that keeps its sign is wrong at any instant} -setup {
    set folder [makeDirectory array-steady-wrong]
    arrayrun $folder force {{3 7 0.0} {3 8 1.2}}
} -body {
    set result [judge $folder]
    set found {}
    foreach entry [dict get $result wrong] {
        lappend found [list [dict get $entry clock] [dict get $entry latch]]
    }
    lsort $found
} -cleanup {
    removeDirectory array-steady-wrong
} -match glob -result {{3 *} *}

test array-toggling {a latch that alternates whatever its pair does is wrong on about half its clocks} -setup {
    set folder [makeDirectory array-toggling]
} -body {
    # whichever way round it alternates, one of the two runs has it wrong at least three times
    set counts {}
    set latches {}
    foreach first {0.0 1.2} {
        set level $first
        set force {}
        for {set n 1} {$n <= 6} {incr n} {
            lappend force [list $n 4 $level]
            set level [expr {$level > 0 ? 0.0 : 1.2}]
        }
        arrayrun $folder force $force
        set wrong [dict get [judge $folder] wrong]
        lappend counts [llength $wrong]
        lappend latches {*}[lmap entry $wrong {dict get $entry latch}]
    }
    list [expr {[tcl::mathfunc::max {*}$counts] >= 3}] [lsort -unique $latches]
} -cleanup {
    removeDirectory array-toggling
} -result {1 4}

test array-one-instant {decisions that need the instant before 5 ps and after 10 ps cannot all be right} -body {
    # two decisions on a grid of 21 points: the first pair turns positive at point 10 and was
    # decided 1, the second turns positive at point 5 and was decided 0
    set rising1 [lmap i [lseq21] {expr {$i < 10 ? -1e-3 : 1e-3}}]
    set rising2 [lmap i [lseq21] {expr {$i < 5 ? -1e-3 : 1e-3}}]
    set one [dict create decision 1 difference $rising1]
    set two [dict create decision 0 difference $rising2]
    list [array::instant [list $one] 21] [array::instant [list $two] 21] [lindex [array::instant [list $one $two] 21] 3]
} -result {{15 10 20 0} {2 0 4 0} 1}

test array-near-tie {a steady pair 0.05 mV apart is a near-tie either way, 0.5 mV apart it is judged} -setup {
    set folder [makeDirectory array-near-tie]
} -body {
    set found {}
    foreach millivolts {0.05 0.5} {
        arrayrun $folder hold [list [list 3 5 $millivolts]] force {{3 5 0.0}}
        set result [judge $folder]
        set wrong [lmap entry [dict get $result wrong] {expr {[dict get $entry latch] == 5 && [dict get $entry clock] == 3 ? 1 : [continue]}}]
        set ties [lmap entry [dict get $result ties] {expr {[dict get $entry latch] == 5 && [dict get $entry clock] == 3 ? 1 : [continue]}}]
        lappend found [list $millivolts [llength $wrong] [llength $ties]]
    }
    set found
} -cleanup {
    removeDirectory array-near-tie
} -result {{0.05 0 1} {0.5 1 0}}

test array-near-tie-right {a near-tie that q happens to follow is not counted as right either} -setup {
    set folder [makeDirectory array-near-tie-right]
    arrayrun $folder hold {{3 5 0.05}} force {{3 5 1.2}}
} -body {
    set result [judge $folder]
    list [llength [dict get $result wrong]] \
        [llength [lmap entry [dict get $result ties] {expr {[dict get $entry latch] == 5 && [dict get $entry clock] == 3 ? 1 : [continue]}}]]
} -cleanup {
    removeDirectory array-near-tie-right
} -result {0 1}

test array-undecided {a q left between the rails is wrong} -setup {
    set folder [makeDirectory array-undecided]
    arrayrun $folder force {{2 9 0.6}}
} -body {
    lmap entry [dict get [judge $folder] wrong] {list [dict get $entry clock] [dict get $entry latch] [dict get $entry decision]}
} -cleanup {
    removeDirectory array-undecided
} -result {{2 9 undecided}}

test array-missing-column {a data file without a latch's q fails} -setup {
    set folder [makeDirectory array-missing-column]
    arrayrun $folder count 2 drop v(q11)
} -body {
    judge $folder
} -cleanup {
    removeDirectory array-missing-column
} -returnCodes error -match glob -result {*has no vector q11*}

test array-garbled {an unreadable number fails} -setup {
    set folder [makeDirectory array-garbled]
    arrayrun $folder count 2
    set channel [open [file join $folder array.dat] a]
    puts $channel [join [concat 1e-6 [lrepeat 31 0.5] 0.5.1]]
    close $channel
} -body {
    judge $folder
} -cleanup {
    removeDirectory array-garbled
} -returnCodes error -match glob -result {*is not a number}

test array-short-run {a run that ends before the last decision is read fails} -setup {
    set folder [makeDirectory array-short-run]
    arrayrun $folder count 2
    set channel [open [file join $folder array.events] a]
    puts $channel "count 3"
    close $channel
} -body {
    judge $folder
} -cleanup {
    removeDirectory array-short-run
} -returnCodes error -match glob -result {the run ends before the decision of the clock at * ns is read}

test array-no-events {a missing events file fails} -body {
    array::measure /nonexistent/array.dat /nonexistent/array.events
} -returnCodes error -match glob -result {no events file*}

cleanupTests
