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
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} 0 -1 6 0 samples 18 settle 10e-9 record 25e-9
    set channel [open [file join $folder whole.dat] r]
    set lines [split [read $channel] \n]
    close $channel
    set row [lindex $lines 900]
    lset lines 900 [lreplace $row 40 40 nan-ish]
    set channel [open [file join $folder whole.dat] w]
    puts -nonewline $channel [join $lines \n]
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
    puts $channel "check_start 0"
    close $channel
} -body {
    codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]
} -cleanup {
    removeDirectory synthetic-column
} -returnCodes error -match glob -result {*has no vector count_main*}

# per-sample check

# A word one step ahead of the given one: the single flipped bit that moves the decode by +1.
proc ahead {word} {
    set phase [codeerror::decode $word]
    for {set k 0} {$k < 15} {incr k} {
        set flipped [lreplace $word $k $k [expr {![lindex $word $k]}]]
        if {[codeerror::decode $flipped] == ($phase + 1) % 30} {
            return $flipped
        }
    }
    error "no single flip moves $word by one step"
}

proc small {name args} {
    set folder [makeDirectory $name]
    synthetic::write [file join $folder whole.dat] {0.78 0.85 0.92} {40.0 47.3 55.1} 0 -1 6 0 samples 18 settle 10e-9 record 25e-9 {*}$args
    set figures [codeerror::measure [file join $folder whole.dat] [file join $folder whole.events]]
    removeDirectory $name
    return $figures
}

test decode-ring {the thirty ring states decode to thirty phases one step apart} -body {
    set phases {}
    for {set p 0} {$p < 30} {incr p} {
        lappend phases [codeerror::decode [synthetic::word $p]]
    }
    set steps {}
    foreach a $phases b [concat [lrange $phases 1 end] [lindex $phases 0]] {
        lappend steps [expr {($b - $a + 30) % 30}]
    }
    list [llength [lsort -unique $phases]] [lsort -unique $steps]
} -result {30 1}

test decode-bubbles {the two bubbled words decode to the state between their neighbours} -body {
    list [codeerror::decode {1 1 0 1 0 1 0 1 0 1 0 1 0 1 1}] [codeerror::decode {0 0 1 0 1 0 1 0 1 0 1 0 1 0 0}]
} -result {29 14}

test decode-short {a word of 14 bits fails} -body {
    codeerror::decode {0 1 0 1 0 1 0 1 0 1 0 1 0 1}
} -returnCodes error -match glob -result {a latch word holds 15 bits*}

test accepted-tie {a tied bit at the moving edge accepts both neighbouring phases} -body {
    set word [synthetic::word 7.49]
    set phase [codeerror::decode $word]
    set next [ahead $word]
    set k [lsearch -exact [lmap a $word b $next {expr {$a != $b}}] 1]
    list $k [codeerror::accepted $word $k] [codeerror::accepted $word {}]
} -result {7 {21 22} 21}

test aperture-order {the aperture is the same from crossings in either order} -body {
    set crossings {}
    foreach delay {10 20 30 40 50 60 80 90 100 110 120 130} {
        lappend crossings [list [expr {$delay * 1e-12}] lower [expr {$delay < 70}]]
    }
    lappend crossings {20e-12 lower 0}
    set one [codeerror::aperture $crossings]
    set two [codeerror::aperture [lreverse $crossings]]
    list [expr {$one eq $two}] [format %.0f [expr {[lindex $one 0] * 1e12}]] [lindex $one 3]
} -result {1 70 1}

test samples-clean {clean words: no errors, and the aperture placed at the latches' 70 ps} -body {
    set figures [small samples-clean]
    set check [dict get $figures samples]
    list [dict get $check errors] [expr {abs([lindex [dict get $check apertures lower] 0] - 70e-12) < 3e-12}] \
        [expr {abs([lindex [dict get $check apertures upper] 0] - 70e-12) < 3e-12}] [dict get $check checked]
} -result {0 1 1 54}

test samples-late {latches at 140 ps are placed there, not at 70 ps} -body {
    set check [dict get [small samples-late aperture 140e-12] samples]
    list [dict get $check errors] [expr {abs([lindex [dict get $check apertures lower] 0] - 140e-12) < 3e-12}]
} -result {0 1}

test samples-slow {latches at 245 ps, where the complementary latch samples at slow, are placed there} -body {
    set check [dict get [small samples-slow aperture 245e-12] samples]
    list [dict get $check errors] [expr {abs([lindex [dict get $check apertures lower] 0] - 245e-12) < 3e-12}]
} -result {0 1}

test samples-falling-edge {latches that sample on the falling clock edge fail} -body {
    small samples-falling aperture 1.63e-9
} -returnCodes error -match glob -result {*place no aperture*}

test samples-middle-step {one word a step ahead mid-level fails the check, while the mean count hides it} -body {
    set figures [small samples-step mutate {{channel n word} {
        if {$channel eq "main" && $n == 24} {
            return [ahead $word]
        }
        return $word
    }}]
    set check [dict get $figures samples]
    list [dict get $check errors] [expr {[dict get $figures code_error_lsb] < 0.1}] [tcl::mathop::+ {*}[dict get $check latches main]]
} -result {1 1 1}

test samples-wrong-sign {a latch of the wrong sign fails on most samples and is named} -body {
    set check [dict get [small samples-sign mutate {{channel n word} {
        if {$channel eq "half"} {
            lset word 4 [expr {![lindex $word 4]}]
        }
        return $word
    }}] samples]
    set perLatch [dict get $check latches half]
    list [expr {[dict get $check errors] > 0.5 * [dict get $check checked]}] \
        [expr {[lindex $perLatch 4] > 0.8 * [dict get $check checked]}] \
        [tcl::mathop::+ {*}[lreplace $perLatch 4 4]] [tcl::mathop::+ {*}[dict get $check latches main]]
} -result {1 1 0 0}

test samples-swapped {each channel's words checked against the other ring fail} -body {
    set check [dict get [small samples-swap swap 1] samples]
    expr {[dict get $check errors] > [dict get $check checked]}
} -result 1

test samples-missing {a missing latch output fails} -body {
    small samples-missing drop q_main7
} -returnCodes error -match glob -result {*has no vector q_main7*}

test samples-missing-supply {a missing ring supply fails} -body {
    small samples-supply drop xdut.vreg_half
} -returnCodes error -match glob -result {*has no vector xdut.vreg_half*}

# Both rings moving one step each 50 ps on a supply of 0.8 V, sampled 70 ps after edges at 1 and
# 2 ns. Pair 6 of the main ring crosses offset seconds after the first instant, and its latch
# decides q6 as given (1 for the sign after the crossing), at the given level of q.
proc moving {offset q6 {level 1.2}} {
    set instant 1.07e-9
    set times {}
    for {set n 0} {$n <= 800} {incr n} {
        lappend times [expr {$n * 5e-12}]
    }
    set data [dict create time $times]
    set after [lindex [synthetic::word 6.6] 6]
    foreach channel {main half} {
        dict set data xdut.vreg_$channel [lrepeat [llength $times] 0.8]
        set positions [lmap t $times {expr {6.5 + ($t - $instant - $offset) / 50e-12}}]
        for {set k 0} {$k < 15} {incr k} {
            dict set data xdut.ph_$channel$k [lmap theta $positions {synthetic::node $theta $k 0.8}]
        }
        set words {}
        foreach edge {1e-9 2e-9} {
            set theta [expr {6.5 + ($edge + 70e-12 - $instant - $offset) / 50e-12}]
            set word [synthetic::word $theta]
            if {$channel eq "main" && $edge == 1e-9} {
                lset word 6 [expr {$q6 ? $after : !$after}]
            }
            lappend words $word
        }
        for {set k 0} {$k < 15} {incr k} {
            set wave {}
            foreach t $times {
                set n [expr {$t < 1.3e-9 ? -1 : ($t < 2.3e-9 ? 0 : 1)}]
                set value [expr {$n >= 0 && [lindex $words $n $k] ? 1.2 : 0.0}]
                if {$channel eq "main" && $k == 6 && $n == 0 && $value > 0} {
                    set value $level
                }
                lappend wave $value
            }
            dict set data q_$channel$k $wave
        }
    }
    return [codeerror::samples $data {1e-9 2e-9 3e-9} 1.2 {lower 70e-12 upper 70e-12}]
}

test samples-tie {a pair crossing within 10 ps of its instant may go either way; 15 ps away it may not} -body {
    list [dict get [moving 5e-12 1] errors] [dict get [moving 5e-12 0] errors] \
        [dict get [moving -5e-12 1] errors] [dict get [moving -5e-12 0] errors] \
        [dict get [moving 15e-12 0] errors] [dict get [moving 15e-12 1] errors] \
        [dict get [moving -15e-12 1] errors] [dict get [moving -15e-12 0] errors]
} -result {0 0 0 0 0 1 0 1}

test samples-tie-latch {a wrong decision outside the window is counted on its latch} -body {
    dict get [moving 15e-12 1] latches main
} -result {0 0 0 0 0 0 1 0 0 0 0 0 0 0 0}

test samples-unresolved {a latch output near mid-supply at capture fails} -body {
    set check [moving 15e-12 0 0.65]
    list [dict get $check errors] [lindex [dict get $check latches main] 6]
} -result {1 1}

cleanupTests
