# Rail rejection to the ring supply, psrr bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval psrr {}

proc psrr::decibels {ratio} {
    if {$ratio <= 0} {
        error "no change on the rail"
    }
    return [expr {20 * log10($ratio)}]
}

# DC: the vdd step against the change of vreg, both averaged over whole ring periods.
# 1 MHz: the tone on vdd against the tone on vreg, each fitted over the tone window.
proc psrr::measure {dataPath eventsPath {threshold 0.3}} {
    set events [wave::events $eventsPath {before_start before_stop after_start after_stop tone_start tone_stop tone_hz}]
    dict with events {}
    set data [wave::read $dataPath {time vdd_pin}]
    set time [dict get $data time]
    set vdd [dict get $data vdd_pin]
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
        set vreg [dict get $data vreg_$channel]
        set crossings [wave::crossings $time [dict get $data ph_$channel] $threshold rise]
        set railStep [expr {[wave::period_mean $time $vdd $crossings $after_start $after_stop] \
                                - [wave::period_mean $time $vdd $crossings $before_start $before_stop]}]
        set regStep [expr {[wave::period_mean $time $vreg $crossings $after_start $after_stop] \
                               - [wave::period_mean $time $vreg $crossings $before_start $before_stop]}]
        if {abs($railStep) < 1e-3} {
            error "the rail moved [format %.3g $railStep] V, too little to measure against"
        }
        set dc [psrr::decibels [expr {abs($railStep) / max(abs($regStep), 1e-12)}]]

        # the pass gate must follow the rail at DC, or the loop has to absorb the whole step
        set gate [dict get $data gate_$channel]
        set gateStep [expr {[wave::period_mean $time $gate $crossings $after_start $after_stop] \
                                - [wave::period_mean $time $gate $crossings $before_start $before_stop]}]
        set inside [wave::inside $crossings [expr {$tone_start - 5e-9}] [expr {$tone_stop + 5e-9}]]
        lassign [wave::period_means $time $vdd $inside] middles railMeans
        lassign [wave::period_means $time $vreg $inside] middles regMeans
        set railTone [wave::magnitude [wave::fit_tone $middles $railMeans $tone_start $tone_stop $tone_hz]]
        set regTone [wave::magnitude [wave::fit_tone $middles $regMeans $tone_start $tone_stop $tone_hz]]
        if {$railTone < 1e-3} {
            error "the rail carries a [format %.3g $railTone] V tone, too little to measure against"
        }
        set tone [psrr::decibels [expr {$railTone / max($regTone, 1e-12)}]]
        dict set figures $channel [dict create dc_db $dc f1m_db $tone rail_step $railStep reg_step $regStep \
                                       gate_ratio [expr {$gateStep / $railStep}]]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [psrr::measure [file join $env(SIGNOFF_DIR) psrr.dat] [file join $env(SIGNOFF_DIR) psrr.events]]
        foreach channel [dict keys $figures] {
            set one [dict get $figures $channel]
            puts [format "%s: rail step %.2f mV, vreg step %.4f mV" $channel \
                      [expr {1e3 * [dict get $one rail_step]}] [expr {1e3 * [dict get $one reg_step]}]]
            wave::figure dc_db [dict get $one dc_db]
            wave::figure f1m_db [dict get $one f1m_db]
            wave::figure gate_ratio [dict get $one gate_ratio]
        }
    } message]} {
        puts stderr "psrr: $message"
        exit 1
    }
}
