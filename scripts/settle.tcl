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

proc settle::measure {dataPath eventsPath {threshold 0.3}} {
    set events [wave::events $eventsPath {ramp_start final_start}]
    set data [wave::read $dataPath {time vreg_main vreg_half ph_main ph_half}]
    set time [dict get $data time]
    set figures {}
    foreach channel {main half} {
        set crossings [wave::crossings $time [dict get $data ph_$channel] $threshold rise]
        set periods [settle::periods $time [dict get $data vreg_$channel] $crossings]
        dict set figures $channel [settle::time $periods [dict get $events final_start] [lindex $time end] 2e-3 [dict get $events ramp_start]]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [settle::measure [file join $env(SIGNOFF_DIR) startup.dat] [file join $env(SIGNOFF_DIR) startup.events]]
        foreach channel {main half} {
            lassign [dict get $figures $channel] seconds volts
            puts [format "%s: settled to %.4f V" $channel $volts]
            wave::figure settle_ns [expr {$seconds * 1e9}]
        }
    } message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
