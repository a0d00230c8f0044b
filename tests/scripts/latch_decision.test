# Tests of the latch bench's judgement: every decision against its sign, decision time, dead band,
# energy and kickback
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts latch_decision.tcl]

# The bench's staircase: nine edges at 0.865 V, then nine at 0.086 V, inputs in 1 mV steps.
set staircase {-9 -3 -1 1 1 3 9 -1 -1 -9 -3 -1 1 1 3 9 -1 -1}

# A latch that follows every sign, q crossing 50 % 0.3 ns after the clock (0.2 ns for 3 steps or more).
proc follower {inputs} {
    lmap input $inputs {list [expr {$input > 0}] [expr {abs($input) >= 3 ? 0.2e-9 : 0.3e-9}]}
}

# Writes latch.events and latch.dat for one run at 1.08 V. inputs are in steps, one per edge, and
# decisions holds {level delay} for each edge: q goes to level (0 or 1), crossing 50 % delay after
# the latch clock's 50 % crossing (85 ps after the edge), or stays if it is there already. currents
# holds the latch's current during each clock-high half, kicks {edge seconds volts} spikes on kick_p.
proc latchrun {folder inputs decisions args} {
    set options [dict merge {currents {} kicks {} signs {} commons {} drop {}} $args]
    set count [llength $inputs]
    set period 3.125e-9
    set start 0.1e-9
    set supply 1.08
    set commons [dict get $options commons]
    if {$commons eq ""} {
        set half [expr {$count / 2}]
        set commons [concat [lrepeat $half 0.865] [lrepeat [expr {$count - $half}] 0.086]]
    }
    set signs [dict get $options signs]
    if {$signs eq ""} {
        set signs [lmap input $inputs {expr {$input > 0 ? 1 : -1}}]
    }
    set events [open [file join $folder latch.events] w]
    puts $events "edge_start $start"
    puts $events "period $period"
    puts $events "count $count"
    puts $events "supply $supply"
    puts $events "step 0.001"
    for {set k 0} {$k < $count} {incr k} {
        foreach {name value} [list sign$k [lindex $signs $k] input$k [lindex $inputs $k] common$k [lindex $commons $k]] {
            if {$name ni [dict get $options drop]} {
                puts $events "$name $value"
            }
        }
    }
    close $events

    set level 0.0
    set moves {}
    set k 0
    foreach decision $decisions {
        lassign $decision to delay
        set to [expr {$to ? $supply : 0.0}]
        if {$to != $level} {
            lappend moves [list [expr {$start + $k * $period + 85e-12 + $delay}] $level $to]
            set level $to
        }
        incr k
    }

    set currents [dict get $options currents]
    set channel [open [file join $folder latch.dat] w]
    puts $channel "time v(clkl) v(q0) v(ph0) v(ph1) supply_current kick_p kick_m"
    set stop [expr {$start + $count * $period}]
    set steps [expr {int(round($stop / 5e-12))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 5e-12}]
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
        if {$k >= 0 && $within >= 0 && $within < 0.5 * $period} {
            set current [expr {$k < [llength $currents] ? [lindex $currents $k] : 20e-6}]
        }
        set q 0.0
        foreach move $moves {
            lassign $move crossing from to
            if {$t >= $crossing - 10e-12} {
                set q [expr {$from + min(1.0, max(0.0, ($t - $crossing) / 20e-12 + 0.5)) * ($to - $from)}]
            }
        }
        # the input for edge k is set half a period before it
        set edge [expr {min($count - 1, max(0, int(floor(($t - $start + 0.5 * $period) / $period))))}]
        set input [expr {1e-3 * [lindex $inputs $edge]}]
        set common [lindex $commons $edge]
        set kick 0.0
        foreach spike [dict get $options kicks] {
            lassign $spike at seconds volts
            set when [expr {$start + $at * $period + $seconds}]
            if {abs($t - $when) < 2.5e-12} {
                set kick $volts
            }
        }
        puts $channel [format "%.4e %.5f %.5f %.6f %.6f %.6e %.6e 0" $t $clock $q \
                           [expr {$common + 0.5 * $input}] [expr {$common - 0.5 * $input}] $current $kick]
    }
    close $channel
}

proc measure {folder} {
    latch::measure [file join $folder latch.dat] [file join $folder latch.events]
}

proc summary {result} {
    list [format %.3f [expr {[dict get $result worst] * 1e9}]] [dict get $result wrong] \
        [lmap {common width} [dict get $result band] {format %.0f [expr {$width * 1e3}]}]
}

test latch-follows {a latch that follows every sign: worst 1 mV decision, no dead band} -setup {
    set folder [makeDirectory latch-follows]
    latchrun $folder $staircase [follower $staircase]
} -body {
    summary [measure $folder]
} -cleanup {
    removeDirectory latch-follows
} -result {0.300 0 {0 0}}

test latch-states {each edge is moved, held or wrong by its own sign} -setup {
    set folder [makeDirectory latch-states]
    latchrun $folder $staircase [follower $staircase]
} -body {
    lmap edge [dict get [measure $folder] edges] {dict get $edge state}
} -cleanup {
    removeDirectory latch-states
} -result {held held held moved held held held moved held held held held moved held held held moved held}

test latch-slowest-timed {the slowest 1 mV decision is taken, a slower 9 mV one is not timed} -setup {
    set folder [makeDirectory latch-slowest]
    set inputs {-9 -3 -1 1 1 3 9 -1 -1 9 -3 -1 1 1 3 9 -1 -1}
    set decisions [follower $inputs]
    lset decisions 7 1 0.55e-9
    lset decisions 12 1 0.45e-9
    lset decisions 9 1 0.9e-9
    latchrun $folder $inputs $decisions
} -body {
    set result [measure $folder]
    list [format %.3f [expr {[dict get $result worst] * 1e9}]] \
        [lmap edge [dict get $result edges] {expr {[dict get $edge timed] ? [dict get $edge index] : [continue]}}]
} -cleanup {
    removeDirectory latch-slowest
} -result {0.550 {3 7 12 16}}

test latch-toggling {a latch that alternates on every clock fails every repeated sign} -setup {
    set folder [makeDirectory latch-toggling]
    set decisions {}
    set level 0
    foreach input $staircase {
        set level [expr {!$level}]
        lappend decisions [list $level 0.3e-9]
    }
    latchrun $folder $staircase $decisions
} -body {
    summary [measure $folder]
} -cleanup {
    removeDirectory latch-toggling
} -result {3.125 9 {9 9}}

test latch-toggling-alternate-bench {with signs that alternate, as the old bench drove, toggling passes; the events are refused} -setup {
    set folder [makeDirectory latch-alternate]
    set inputs {-1 1 -1 1 -1 1 -1 1}
    latchrun $folder $inputs [lmap input $inputs {list [expr {$input > 0}] 0.3e-9}]
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-alternate
} -returnCodes error -result {no edge repeats the sign before it, so a latch that alternates would pass}

test latch-inverted {a latch of the wrong sign fails} -setup {
    set folder [makeDirectory latch-inverted]
    latchrun $folder $staircase [lmap input $staircase {list [expr {$input < 0}] 0.3e-9}]
} -body {
    summary [measure $folder]
} -cleanup {
    removeDirectory latch-inverted
} -result {3.125 18 {9 9}}

test latch-one-wrong {one wrong decision among the larger inputs fails the run} -setup {
    set folder [makeDirectory latch-one-wrong]
    set decisions [follower $staircase]
    lset decisions 14 0 0
    lset decisions 15 0 0
    latchrun $folder $staircase $decisions
} -body {
    set result [measure $folder]
    list {*}[summary $result] [lmap edge [dict get $result edges] {expr {[dict get $edge state] eq "wrong" ? [dict get $edge index] : [continue]}}]
} -cleanup {
    removeDirectory latch-one-wrong
} -result {3.125 2 {0 9} {14 15}}

test latch-dead-band {a latch that holds its decision up to 3 mV at the upper crossing} -setup {
    set folder [makeDirectory latch-dead-band]
    set decisions {}
    set level 0
    set k -1
    foreach input $staircase {
        incr k
        if {$k < 9 && abs($input) < 4} {
            lappend decisions [list $level 0.3e-9]
        } else {
            set level [expr {$input > 0}]
            lappend decisions [list $level 0.3e-9]
        }
    }
    latchrun $folder $staircase $decisions
} -body {
    summary [measure $folder]
} -cleanup {
    removeDirectory latch-dead-band
} -result {3.125 5 {3 0}}

test latch-glitch {q that crosses back and ends on the right side is timed at its last crossing} -setup {
    set folder [makeDirectory latch-glitch]
    set decisions [follower $staircase]
    latchrun $folder $staircase $decisions
    # q dips below 50 % and back 0.5 ns after edge 4's clock, where it should hold high
    set channel [open [file join $folder latch.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set t [lindex $line 0]
        set dip [expr {0.1e-9 + 4 * 3.125e-9 + 85e-12 + 0.5e-9}]
        if {$t > $dip - 20e-12 && $t < $dip + 20e-12} {
            lset line 2 0.1
        }
        lappend out $line
    }
    set channel [open [file join $folder latch.dat] w]
    puts $channel [join $out \n]
    close $channel
} -body {
    set edge [lindex [dict get [measure $folder] edges] 4]
    list [dict get $edge state] [format %.2f [expr {[dict get $edge seconds] * 1e9}]]
} -cleanup {
    removeDirectory latch-glitch
} -result {moved 0.52}

test latch-energy-kickback {the worst period's energy and the larger kickback swing} -setup {
    set folder [makeDirectory latch-energy]
    latchrun $folder $staircase [follower $staircase] currents [lreplace [lrepeat 18 20e-6] 5 5 100e-6] \
        kicks {{3 0.1e-9 0.003} {3 0.2e-9 -0.001}}
} -body {
    set result [measure $folder]
    list [format %.0f [expr {[dict get $result energy] * 1e15}]] [format %.1f [expr {[dict get $result kickback] * 1e3}]]
} -cleanup {
    removeDirectory latch-energy
} -result {169 4.0}

test latch-no-timed-fall {a bench without a 1 mV fall at the lower crossing is refused} -setup {
    set folder [makeDirectory latch-no-fall]
    set inputs {-9 -3 -1 1 1 3 9 -1 -1 -9 -3 -1 1 1 3 9 -3 -3}
    latchrun $folder $inputs [follower $inputs]
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-no-fall
} -returnCodes error -result {at 0.086 V no 1-step input of sign -1 follows the other sign, so no decision of that sign is timed}

test latch-input-against-sign {an events file whose input contradicts its sign is refused} -setup {
    set folder [makeDirectory latch-contradict]
    set signs [lmap input $staircase {expr {$input > 0 ? 1 : -1}}]
    lset signs 5 -1
    latchrun $folder $staircase [follower $staircase] signs $signs
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-contradict
} -returnCodes error -result {input5 is 3 steps, against sign5 -1}

test latch-swapped-input {a waveform whose input is against the listed sign fails} -setup {
    set folder [makeDirectory latch-swapped]
    set driven $staircase
    lset driven 4 -1
    latchrun $folder $driven [follower $staircase]
    # the events keep the bench's staircase
    set channel [open [file join $folder latch.events] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder latch.events] w]
    puts -nonewline $channel [string map {"sign4 -1" "sign4 1" "input4 -1" "input4 1"} $text]
    close $channel
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-swapped
} -returnCodes error -match glob -result {edge 4: ph0 - ph1 is *against its sign 1}

test latch-garbled {an unreadable data line fails} -setup {
    set folder [makeDirectory latch-garbled]
    latchrun $folder $staircase [follower $staircase]
    set channel [open [file join $folder latch.dat] a]
    puts $channel "6e-08 1.08 0.0 0.86 0.86 nan(ind) 0 0"
    close $channel
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-garbled
} -returnCodes error -match glob -result {*is not a number}

test latch-short-line {a data line with a column missing fails} -setup {
    set folder [makeDirectory latch-short]
    latchrun $folder $staircase [follower $staircase]
    set channel [open [file join $folder latch.dat] a]
    puts $channel "6e-08 1.08 0.0 0.86 0.86 0"
    close $channel
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-short
} -returnCodes error -match glob -result {*has 6 fields, not 8}

test latch-truncated {a run that stops early fails} -setup {
    set folder [makeDirectory latch-truncated]
    latchrun $folder $staircase [follower $staircase]
    set channel [open [file join $folder latch.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder latch.dat] w]
    puts $channel [join [lrange $lines 0 5000] \n]
    close $channel
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-truncated
} -returnCodes error -match glob -result {the run ends before the period after the edge at *}

test latch-no-sign {an events file without an edge's sign fails} -setup {
    set folder [makeDirectory latch-no-sign]
    latchrun $folder $staircase [follower $staircase] drop sign3
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-no-sign
} -returnCodes error -result {the events file has no sign3}

test latch-no-kick {a data file without the kickback columns fails} -setup {
    set folder [makeDirectory latch-no-kick]
    set channel [open [file join $folder latch.dat] w]
    puts $channel "time v(clkl) v(q0) v(ph0) v(ph1) supply_current"
    puts $channel "0 0 0 0.865 0.865 0"
    puts $channel "1e-9 0 0 0.865 0.865 0"
    close $channel
    latchrun [makeDirectory latch-no-kick-events] $staircase [follower $staircase]
    file copy [file join [temporaryDirectory] latch-no-kick-events latch.events] $folder
} -body {
    measure $folder
} -cleanup {
    removeDirectory latch-no-kick
    removeDirectory latch-no-kick-events
} -returnCodes error -match glob -result {*has no vector kick_p*}

test latch-missing {missing files fail} -body {
    latch::measure /nonexistent/latch.dat /nonexistent/latch.events
} -returnCodes error -match glob -result {no events file*}

cleanupTests
