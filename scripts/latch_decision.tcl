# Decision time and energy of one phase latch, latch bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval latch {}

# The edges that the deck listed: {index time sign common} for each, sign +1 when ph0 is above ph1.
proc latch::edges {events} {
    set count [dict get $events count]
    if {$count < 2 || $count != int($count)} {
        error "the bench lists $count clock edges, too few to decide anything"
    }
    set edges {}
    for {set k 0} {$k < int($count)} {incr k} {
        foreach name [list sign$k common$k] {
            if {![dict exists $events $name]} {
                error "the events file has no $name"
            }
        }
        set sign [dict get $events sign$k]
        if {$sign != 1 && $sign != -1} {
            error "sign$k is $sign, not +1 or -1"
        }
        set time [expr {[dict get $events edge_start] + $k * [dict get $events period]}]
        lappend edges [list $k $time [expr {int($sign)}] [dict get $events common$k]]
    }
    return $edges
}

# Decision after one edge: {clock seconds state}, where clock is the latch clock's 50 % crossing,
# seconds runs from there to q's last 50 % crossing before the next edge, and state is decided,
# undecided (q not at its new level when the next edge comes) or unmoved (q was there already).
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
    set direction [expr {$sign > 0 ? "rise" : "fall"}]
    set level [wave::at $times $q $stop]
    if {($sign > 0) != ($level > $middle)} {
        return [list $start "" undecided]
    }
    set moves [wave::inside [wave::crossings $times $q $middle $direction] $start $stop]
    if {![llength $moves]} {
        return [list $start "" unmoved]
    }
    return [list $start [expr {[lindex $moves end] - $start}] decided]
}

# Supply energy over one period around an edge, from an eighth of a period before it.
proc latch::energy {times current edge period supply} {
    set start [expr {$edge - 0.125 * $period}]
    return [expr {$supply * [wave::integral $times $current $start [expr {$start + $period}]]}]
}

# Every edge after the first, whose decision starts from the one before. A decision that does not
# come within its period counts as the whole period, a lower bound that is enough to fail the row.
proc latch::measure {dataPath eventsPath} {
    set events [wave::events $eventsPath {edge_start period count supply}]
    set period [dict get $events period]
    set supply [dict get $events supply]
    set edges [latch::edges $events]
    set data [wave::read $dataPath {time clkl q0 ph0 ph1 supply_current}]
    set times [dict get $data time]
    set results {}
    set previous [lindex $edges 0 2]
    foreach edge [lrange $edges 1 end] {
        lassign $edge index time sign common
        if {$sign == $previous} {
            error "edge $index repeats the sign before it, so q would not move"
        }
        set previous $sign
        set before [expr {$time - 0.05 * $period}]
        set input [expr {[wave::at $times [dict get $data ph0] $before] - [wave::at $times [dict get $data ph1] $before]}]
        if {$input * $sign <= 0} {
            error "edge $index: ph0 - ph1 is [format %.3g [expr {$input * 1e3}]] mV, against its sign $sign"
        }
        lassign [latch::decide $times [dict get $data clkl] [dict get $data q0] $time $sign $period $supply] clock seconds state
        set joules [latch::energy $times [dict get $data supply_current] $time $period $supply]
        lappend results [dict create index $index sign $sign common $common input $input \
                             seconds $seconds state $state energy $joules]
    }
    set worst ""
    set energy ""
    foreach result $results {
        set seconds [dict get $result seconds]
        if {[dict get $result state] eq "undecided"} {
            set seconds $period
        }
        if {$seconds ne "" && ($worst eq "" || $seconds > $worst)} {
            set worst $seconds
        }
        if {$energy eq "" || [dict get $result energy] > $energy} {
            set energy [dict get $result energy]
        }
    }
    if {$worst eq ""} {
        error "no edge moved q, so no decision was timed"
    }
    return [dict create edges $results worst $worst energy $energy]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [latch::measure [file join $env(SIGNOFF_DIR) latch.dat] [file join $env(SIGNOFF_DIR) latch.events]]
        foreach edge [dict get $result edges] {
            dict with edge {}
            set what [expr {$state eq "decided" ? [format "q settled %.3f ns after the clock" [expr {$seconds * 1e9}]] : "q $state"}]
            puts [format "edge %d: %+.2f mV at %.3f V, %s, %.1f fJ" $index [expr {$input * 1e3}] $common $what [expr {$energy * 1e15}]]
        }
        wave::figure decision_ns [expr {[dict get $result worst] * 1e9}]
        wave::figure energy_fj [expr {[dict get $result energy] * 1e15}]
    } message]} {
        puts stderr "latch_decision: $message"
        exit 1
    }
}
