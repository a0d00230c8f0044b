# Start-up time of the ring supplies, startup bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {}

# Per-period means of vreg: {time mean} for each ring period, at the period's middle.
proc settle::periods {times values crossings} {
    lassign [wave::period_means $times $values $crossings] middles means
    return [lmap middle $middles mean $means {list $middle $mean}]
}

# Time from the start of the supply ramp until every later ring period averages within
# tolerance of the final value, taken over [finalStart, end of run].
proc settle::time {periods finalStart runEnd {tolerance 2e-3} {rampStart 0}} {
    if {[llength $periods] < 10} {
        error "the ring ran [llength $periods] periods"
    }
    if {[lindex $periods end 0] < $runEnd - 20e-9} {
        error "the ring stopped at [lindex $periods end 0] s"
    }
    set final {}
    foreach period $periods {
        if {[lindex $period 0] > $finalStart} {
            lappend final [lindex $period 1]
        }
    }
    if {[llength $final] < 5} {
        error "too few ring periods after $finalStart s to take a final value"
    }
    set finalValue [expr {[tcl::mathop::+ {*}$final] / double([llength $final])}]
    set last [lindex $periods 0 0]
    foreach period $periods {
        lassign $period end value
        if {abs($value - $finalValue) > $tolerance} {
            set last $end
        }
    }
    if {$last > $finalStart} {
        error "vreg is still moving after [format %.0f [expr {$finalStart * 1e9}]] ns (last out of band at [format %.0f [expr {$last * 1e9}]] ns)"
    }
    return [list [expr {$last - $rampStart}] $finalValue]
}

# Edges travelling round a ring of stages: each stage delays its input by one stage delay in any
# mode, and mode m has m edges in flight, so m = 2 stages delay / period. The delay is taken
# between rising edges two stages apart, which have the same shape, so the threshold drops out.
proc settle::edges {times first second start stop {stages 15} {threshold 0.3}} {
    set rising [wave::inside [wave::crossings $times $first $threshold rise] $start $stop]
    set later [wave::crossings $times $second $threshold rise]
    if {[llength $rising] < 5} {
        error "the ring ran [llength $rising] periods between $start and $stop"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set delays {}
    foreach edge [lrange $rising 0 end-1] {
        foreach answer $later {
            if {$answer > $edge} {
                lappend delays [expr {$answer - $edge}]
                break
            }
        }
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
    return [expr {$stages * $delay / $period}]
}

# Upward slew of vreg after the input steps up at stepUp: 20 to 80 % of the rise from the level
# held before the step to the level at the end, over the time between those crossings.
proc settle::slew {times values stepUp stepStop} {
    set low [wave::mean $times $values [expr {$stepUp - 10e-9}] $stepUp]
    set high [wave::mean $times $values [expr {$stepStop - 10e-9}] $stepStop]
    if {$high - $low < 0.05} {
        error "vreg rose [format %.3g [expr {$high - $low}]] V after the input step, too little for a slew"
    }
    set times20 [wave::inside [wave::crossings $times $values [expr {$low + 0.2 * ($high - $low)}] rise] $stepUp $stepStop]
    set times80 [wave::inside [wave::crossings $times $values [expr {$low + 0.8 * ($high - $low)}] rise] $stepUp $stepStop]
    if {![llength $times20] || ![llength $times80]} {
        error "vreg did not pass 20 and 80 % of its rise"
    }
    return [expr {0.6 * ($high - $low) / ([lindex $times80 0] - [lindex $times20 0])}]
}

proc settle::measure {dataPath eventsPath {threshold 0.3}} {
    set events [wave::events $eventsPath {ramp_start final_start final_stop step_up step_stop}]
    dict with events {}
    set data [wave::read $dataPath {time vreg_main vreg_half ph_main ph_half second_main second_half}]
    set time [dict get $data time]
    set figures {}
    foreach channel {main half} {
        set vreg [dict get $data vreg_$channel]
        set crossings [wave::inside [wave::crossings $time [dict get $data ph_$channel] $threshold rise] 0 $final_stop]
        set periods [settle::periods $time $vreg $crossings]
        lassign [settle::time $periods $final_start $final_stop 2e-3 $ramp_start] seconds volts
        set edges [settle::edges $time [dict get $data ph_$channel] [dict get $data second_$channel] $final_start $final_stop]
        dict set figures $channel [dict create settle $seconds final $volts edges $edges \
                                       slew [settle::slew $time $vreg $step_up $step_stop]]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [settle::measure [file join $env(SIGNOFF_DIR) startup.dat] [file join $env(SIGNOFF_DIR) startup.events]]
        foreach channel {main half} {
            set one [dict get $figures $channel]
            puts [format "%s: settled to %.4f V, %.3f edges in flight" $channel [dict get $one final] [dict get $one edges]]
            wave::figure settle_ns [expr {[dict get $one settle] * 1e9}]
            wave::figure travelling_edges [expr {round([dict get $one edges])}]
            wave::figure slew_v_per_us [expr {[dict get $one slew] * 1e-6}]
        }
    } message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
