# Decisions, decision time, dead band, energy and kickback of one phase latch, latch bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval latch {
    # Inputs up to this many steps are the row's: their decisions are timed.
    variable timedSteps 1
}

# The edges that the deck listed: {index time sign input common} for each, sign +1 when ph0 is
# above ph1 and input in volts. A bench must repeat every sign it drives, so that a latch that
# alternates or holds its last decision shows it, and must move q with the smallest input both
# ways at each common mode, so that the decision can be timed.
proc latch::edges {events} {
    variable timedSteps
    set count [dict get $events count]
    if {![string is integer -strict $count] || $count < 4} {
        error "the bench lists $count clock edges, too few to judge repeated signs"
    }
    set step [dict get $events step]
    if {![string is double -strict $step] || $step <= 0} {
        error "step is $step, not a positive input step"
    }
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        foreach name [list sign$k input$k common$k] {
            if {![dict exists $events $name]} {
                error "the events file has no $name"
            }
            if {![string is double -strict [dict get $events $name]]} {
                error "$name is '[dict get $events $name]', not a number"
            }
        }
        set sign [dict get $events sign$k]
        if {$sign != 1 && $sign != -1} {
            error "sign$k is $sign, not +1 or -1"
        }
        set input [expr {[dict get $events input$k] * $step}]
        if {$input * $sign <= 0} {
            error "input$k is [dict get $events input$k] steps, against sign$k $sign"
        }
        set time [expr {[dict get $events edge_start] + $k * [dict get $events period]}]
        lappend edges [list $k $time [expr {int($sign)}] $input [dict get $events common$k]]
    }
    # every sign repeated, and the smallest input moving q both ways at each common mode
    set repeats 0
    set moves {}
    set previous ""
    foreach edge $edges {
        lassign $edge index time sign input common
        if {$previous ne ""} {
            lassign $previous - - lastSign - lastCommon
            if {$lastCommon == $common && $lastSign == $sign} {
                incr repeats
            }
            if {$lastCommon == $common && $lastSign != $sign && abs($input) <= $timedSteps * $step * 1.001} {
                dict set moves "$common $sign" 1
            }
        }
        set previous $edge
    }
    if {!$repeats} {
        error "no edge repeats the sign before it, so a latch that alternates would pass"
    }
    foreach common [latch::commons $edges] {
        foreach sign {1 -1} {
            if {![dict exists $moves "$common $sign"]} {
                error "at [format %.3f $common] V no $timedSteps-step input of sign $sign follows the other sign, so no decision of that sign is timed"
            }
        }
    }
    return $edges
}

# The common modes of the edges, highest first.
proc latch::commons {edges} {
    return [lsort -real -decreasing -unique [lmap edge $edges {lindex $edge 4}]]
}

# Decision after one edge: {clock seconds state}, where clock is the latch clock's 50 % crossing and
# state is one of
#   moved  q crossed 50 % towards the sign and is there one period after the edge; seconds runs
#          from the clock to its last 50 % crossing
#   held   q was already on the sign's side and never crossed 50 % in the period
#   wrong  q is on the other side one period after the edge
proc latch::decide {times clock q edge sign period supply} {
    set middle [expr {0.5 * $supply}]
    set clocks [wave::inside [wave::crossings $times $clock $middle rise] \
                    [expr {$edge - 0.25 * $period}] [expr {$edge + 0.5 * $period}]]
    if {[llength $clocks] != 1} {
        error "[llength $clocks] rising clock edges near [format %.3f [expr {$edge * 1e9}]] ns, not one"
    }
    set start [lindex $clocks 0]
    set stop [expr {$edge + $period}]
    if {$stop > [lindex $times end] + 1e-15} {
        error "the run ends before the period after the edge at [format %.3f [expr {$edge * 1e9}]] ns"
    }
    set level [wave::at $times $q $stop]
    if {($sign > 0) != ($level > $middle)} {
        return [list $start "" wrong]
    }
    set direction [expr {$sign > 0 ? "rise" : "fall"}]
    set moves [wave::inside [wave::crossings $times $q $middle $direction] $start $stop]
    if {![llength $moves]} {
        return [list $start "" held]
    }
    return [list $start [expr {[lindex $moves end] - $start}] moved]
}

# Supply energy over one period around an edge, from an eighth of a period before it.
proc latch::energy {times current edge period supply} {
    set start [expr {$edge - 0.125 * $period}]
    return [expr {$supply * [wave::integral $times $current $start [expr {$start + $period}]]}]
}

# Peak-to-peak of a kickback column within [from, to].
proc latch::swing {times values from to} {
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "no samples from [format %.3f [expr {$from * 1e9}]] to [format %.3f [expr {$to * 1e9}]] ns"
    }
    return [expr {$high - $low}]
}

# Kickback: the largest peak-to-peak of ph0 and ph1 against their unloaded copies over one period
# from a clock edge, both clock edges in it. A period in which the common mode moves to the other
# crossing is left out, since the latches' gate load lags that step by itself.
proc latch::kickback {times data edges period} {
    set worst 0.0
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $edges $k] index time sign input common
        if {$k + 1 < $count && [lindex $edges $k+1 4] != $common} {
            continue
        }
        set to [expr {min($time + $period, [lindex $times end])}]
        foreach column {kick_p kick_m} {
            set worst [expr {max($worst, [latch::swing $times [dict get $data $column] $time $to])}]
        }
    }
    return $worst
}

# Every edge is judged against the sign driven at it. A wrong decision makes the worst decision
# time the whole period, past any limit; the 1-step decisions that move q give the time otherwise.
# The dead band at each common mode is the largest input that q failed to follow (0: none).
proc latch::measure {dataPath eventsPath} {
    variable timedSteps
    set events [wave::events $eventsPath {edge_start period count supply step}]
    set period [dict get $events period]
    set supply [dict get $events supply]
    set step [dict get $events step]
    set edges [latch::edges $events]
    set data [wave::read $dataPath {time clkl q0 ph0 ph1 supply_current kick_p kick_m}]
    set times [dict get $data time]
    set results {}
    foreach edge $edges {
        lassign $edge index time sign input common
        set before [expr {$time - 0.05 * $period}]
        set measured [expr {[wave::at $times [dict get $data ph0] $before] - [wave::at $times [dict get $data ph1] $before]}]
        if {$measured * $sign <= 0} {
            error "edge $index: ph0 - ph1 is [format %.3g [expr {$measured * 1e3}]] mV, against its sign $sign"
        }
        lassign [latch::decide $times [dict get $data clkl] [dict get $data q0] $time $sign $period $supply] clock seconds state
        # the first edge's period starts with the run, so its energy is not taken
        set joules [expr {$index > 0 ? [latch::energy $times [dict get $data supply_current] $time $period $supply] : ""}]
        set timed [expr {$state eq "moved" && $index > 0 && abs($input) <= $timedSteps * $step * 1.001}]
        lappend results [dict create index $index sign $sign common $common input $input measured $measured \
                             seconds $seconds state $state energy $joules timed $timed]
    }
    set worst ""
    set most ""
    set wrong 0
    set band {}
    foreach common [latch::commons $edges] {
        dict set band $common 0.0
    }
    foreach result $results {
        dict with result {}
        if {$state eq "wrong"} {
            incr wrong
            dict set band $common [expr {max([dict get $band $common], abs($input))}]
        } elseif {$timed && ($worst eq "" || $seconds > $worst)} {
            set worst $seconds
        }
        if {$energy ne "" && ($most eq "" || $most < $energy)} {
            set most $energy
        }
    }
    if {$wrong} {
        set worst $period
    } elseif {$worst eq ""} {
        error "no 1-step decision moved q, so none was timed"
    }
    set kick [latch::kickback $times $data $edges $period]
    return [dict create edges $results worst $worst energy $most wrong $wrong band $band kickback $kick]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [latch::measure [file join $env(SIGNOFF_DIR) latch.dat] [file join $env(SIGNOFF_DIR) latch.events]]
        foreach edge [dict get $result edges] {
            dict with edge {}
            switch -- $state {
                moved { set what [format "q moved %.3f ns after the clock" [expr {$seconds * 1e9}]] }
                held { set what "q held" }
                wrong { set what "q WRONG" }
            }
            set fj [expr {$energy eq "" ? "" : [format ", %.1f fJ" [expr {$energy * 1e15}]]}]
            puts [format "edge %d: %+.1f mV at %.3f V, %s%s" $index [expr {$input * 1e3}] $common $what $fj]
        }
        set names [expr {[llength [dict keys [dict get $result band]]] == 2 ? {upper lower} : {}}]
        set k 0
        dict for {common width} [dict get $result band] {
            set name [expr {$names ne "" ? [lindex $names $k] : "at_[string map {. p} [format %.3f $common]]"}]
            if {$width == 0} {
                puts [format "dead band at %.3f V: none, q followed every step" $common]
            } else {
                puts [format "dead band at %.3f V: q missed inputs up to %.1f mV" $common [expr {$width * 1e3}]]
            }
            wave::figure deadband_${name}_mv [expr {$width * 1e3}]
            incr k
        }
        if {[dict get $result wrong]} {
            puts "[dict get $result wrong] wrong decisions: the decision time is taken as the whole period"
        }
        wave::figure wrong_decisions [dict get $result wrong]
        wave::figure decision_ns [expr {[dict get $result worst] * 1e9}]
        wave::figure energy_fj [expr {[dict get $result energy] * 1e15}]
        wave::figure kickback_mv [expr {[dict get $result kickback] * 1e3}]
    } message]} {
        puts stderr "latch_decision: $message"
        exit 1
    }
}
