# Buffer loop gain by multi-tone voltage injection, loop bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval loopgain {}

# Loop gain at each tone, T = -X/Y, with x on the driven side of the injection and y on the amplifier's input.
# Every tone runs a whole number of cycles in the window, so a plain window keeps them apart.
proc loopgain::gains {times x y start stop tones} {
    set result {}
    foreach frequency $tones {
        set cycles [expr {$frequency * ($stop - $start)}]
        if {abs($cycles - round($cycles)) > 1e-6 * $cycles} {
            error "the tone at $frequency Hz runs [format %.3f $cycles] cycles in the window, not a whole number"
        }
        lassign [wave::tone $times $x $start $stop $frequency] xr xi
        lassign [wave::tone $times $y $start $stop $frequency] yr yi
        set denominator [expr {$yr * $yr + $yi * $yi}]
        if {$denominator == 0} {
            error "no injected tone at $frequency Hz"
        }
        set re [expr {-($xr * $yr + $xi * $yi) / $denominator}]
        set im [expr {-($xi * $yr - $xr * $yi) / $denominator}]
        lappend result [list $frequency $re $im]
    }
    return $result
}

# Crossover and phase margin from {frequency re im} points in rising frequency.
proc loopgain::margin {gains} {
    set pi [expr {acos(-1)}]
    set previousPhase ""
    set points {}
    foreach gain $gains {
        lassign $gain frequency re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previousPhase ne ""} {
            while {$phase - $previousPhase > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previousPhase < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        set previousPhase $phase
        lappend points [list $frequency [expr {hypot($re, $im)}] $phase]
    }
    if {[lindex $points 0 1] <= 1} {
        error "the loop gain is below one at the lowest tone ([lindex $points 0 0] Hz), so its crossover lies below the tones"
    }
    if {[lindex $points 0 2] > 0 || [lindex $points 0 2] <= -180} {
        error "the loop gain at the lowest tone has a phase of [format %.0f [lindex $points 0 2]] degrees, so the loop is not negative feedback there"
    }
    # A loop bent by intermodulation can fall through one more than once: every fall is a
    # crossover, and the one with the least margin is kept.
    set worst {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f0 m0 p0
        lassign $high f1 m1 p1
        if {$m0 > 1 && $m1 <= 1} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set margin [expr {180 + $p0 + $fraction * ($p1 - $p0)}]
            if {![llength $worst] || $margin < [lindex $worst 1]} {
                set worst [list $crossover $margin]
            }
        }
    }
    if {![llength $worst]} {
        error "the loop gain does not cross one between [lindex $points 0 0] and [lindex $points end 0] Hz"
    }
    return $worst
}

# Loop gain at every tone of each opened channel: a dict of channel to {frequency re im} points.
proc loopgain::spectra {dataPath eventsPath} {
    set events [wave::events $eventsPath {window_start window_stop}]
    set tones {}
    foreach {name value} $events {
        if {[string match tone* $name]} {
            lappend tones $value
        }
    }
    if {[llength $tones] < 3} {
        error "$eventsPath lists [llength $tones] tones"
    }
    set tones [lsort -real $tones]
    set data [wave::read $dataPath {time}]
    set result {}
    foreach channel {main half} {
        if {![dict exists $data x_$channel] || ![dict exists $data y_$channel]} {
            continue
        }
        dict set result $channel [loopgain::gains [dict get $data time] [dict get $data x_$channel] \
                                      [dict get $data y_$channel] [dict get $events window_start] \
                                      [dict get $events window_stop] $tones]
    }
    if {![dict size $result]} {
        error "$dataPath holds no opened loop (x and y of main or half)"
    }
    return $result
}

proc loopgain::measure {dataPath eventsPath} {
    set result {}
    dict for {channel gains} [loopgain::spectra $dataPath $eventsPath] {
        dict set result $channel [list $gains [loopgain::margin $gains]]
    }
    return $result
}

# The tone table is printed before any margin is judged, so a loop with no crossing still shows
# where its gain lies.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set spectra [loopgain::spectra [file join $env(SIGNOFF_DIR) loop.dat] [file join $env(SIGNOFF_DIR) loop.events]]
        set failures {}
        dict for {channel gains} $spectra {
            puts "$channel buffer:"
            foreach gain $gains {
                lassign $gain frequency re im
                puts [format "%6.1f MHz  |T| %7.3f  phase %7.1f deg" [expr {$frequency / 1e6}] [expr {hypot($re, $im)}] \
                          [expr {atan2($im, $re) * 180 / acos(-1)}]]
            }
            if {[catch {loopgain::margin $gains} margin]} {
                lappend failures "$channel buffer: $margin"
                continue
            }
            wave::figure ugf_mhz [expr {[lindex $margin 0] / 1e6}]
            wave::figure pm_deg [lindex $margin 1]
        }
        if {[llength $failures]} {
            error [join $failures "; "]
        }
    } message]} {
        puts stderr "loop_gain: $message"
        exit 1
    }
}
