# Rail rejection to the ring supplies, psrr bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval psrr {
    # smoothed waveforms are read on this grid
    variable step 0.25e-9
}

proc psrr::decibels {ratio} {
    if {$ratio <= 0} {
        error "no change on the rail"
    }
    return [expr {20 * log10($ratio)}]
}

proc psrr::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The waveform with clock and ring ripple taken out, on a grid over [start, stop].
proc psrr::smooth {times values clockPeriod ringPeriod start stop} {
    variable step
    set grid [wave::grid $start $stop $step]
    return [list $grid [wave::double_average $times $values $clockPeriod $ringPeriod $grid]]
}

# Change of level from the window before the step to the window after it, and the amplitude of
# the tone that follows. vreg must have settled from the step before the tone starts, since the
# fit takes a constant beside the tone and no drift.
proc psrr::response {times values clockPeriod ringPeriod events} {
    dict with events {}
    lassign [psrr::smooth $times $values $clockPeriod $ringPeriod $before_start $before_stop] grid before
    lassign [psrr::smooth $times $values $clockPeriod $ringPeriod $after_start $after_stop] grid after
    lassign [psrr::smooth $times $values $clockPeriod $ringPeriod $tone_start $tone_stop] grid tone
    lassign [wave::fit_tone $grid $tone $tone_hz] re im
    return [list [expr {[psrr::average $after] - [psrr::average $before]}] [expr {hypot($re, $im)}]]
}

# DC: the vdd step against the change of vreg. 1 MHz: the tone on vdd against the tone on vreg.
proc psrr::measure {dataPath eventsPath {threshold 0.3}} {
    set events [wave::events $eventsPath {before_start before_stop after_start after_stop tone_start tone_stop tone_hz clock_hz}]
    set data [wave::read $dataPath {time vdd_pin}]
    set time [dict get $data time]
    set vdd [dict get $data vdd_pin]
    set clockPeriod [expr {1.0 / [dict get $events clock_hz]}]
    set channels {}
    foreach channel {main half} {
        if {[dict exists $data vreg_$channel] && [dict exists $data ph_$channel] && [dict exists $data gate_$channel]} {
            lappend channels $channel
        }
    }
    if {![llength $channels]} {
        error "$dataPath holds no channel (vreg, ph and gate of main or half)"
    }
    set figures {}
    foreach channel $channels {
        set crossings [wave::inside [wave::crossings $time [dict get $data ph_$channel] $threshold rise] \
                           [dict get $events before_start] [dict get $events tone_stop]]
        if {[llength $crossings] < 10} {
            error "the $channel ring ran [llength $crossings] periods in the record"
        }
        set ringPeriod [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
        lassign [psrr::response $time $vdd $clockPeriod $ringPeriod $events] railStep railTone
        if {abs($railStep) < 1e-3} {
            error "the rail moved [format %.3g $railStep] V, too little to measure against"
        }
        if {$railTone < 1e-3} {
            error "the rail carries a [format %.3g $railTone] V tone, too little to measure against"
        }
        lassign [psrr::response $time [dict get $data vreg_$channel] $clockPeriod $ringPeriod $events] regStep regTone
        set dc [psrr::decibels [expr {abs($railStep) / max(abs($regStep), 1e-12)}]]
        set tone [psrr::decibels [expr {$railTone / max($regTone, 1e-12)}]]

        # the pass gate must follow the rail at DC, or the loop has to absorb the whole step
        set gateStep [lindex [psrr::response $time [dict get $data gate_$channel] $clockPeriod $ringPeriod $events] 0]
        dict set figures $channel [dict create dc_db $dc f1m_db $tone rail_step $railStep reg_step $regStep \
                                       gate_ratio [expr {$gateStep / $railStep}] reg_tone $regTone]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [psrr::measure [file join $env(SIGNOFF_DIR) psrr.dat] [file join $env(SIGNOFF_DIR) psrr.events]]
        foreach channel [dict keys $figures] {
            set one [dict get $figures $channel]
            puts [format "%s: rail step %.2f mV, vreg step %.4f mV, vreg tone %.4f mV" $channel \
                      [expr {1e3 * [dict get $one rail_step]}] [expr {1e3 * [dict get $one reg_step]}] \
                      [expr {1e3 * [dict get $one reg_tone]}]]
            wave::figure dc_db [dict get $one dc_db]
            wave::figure f1m_db [dict get $one f1m_db]
            wave::figure gate_ratio [dict get $one gate_ratio]
        }
    } message]} {
        puts stderr "psrr: $message"
        exit 1
    }
}
