# Ring frequency against input level, vco bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval vcospan {}

# Mean frequency from the rising crossings inside [start, stop].
proc vcospan::frequency {crossings start stop} {
    set inside [wave::inside $crossings $start $stop]
    if {[llength $inside] < 5} {
        error "[llength $inside] ring periods between $start and $stop, too few for a frequency"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Figures from a list of {volts hertz} pairs in rising input order.
proc vcospan::figures {curve} {
    if {[llength $curve] < 3} {
        error "the sweep holds [llength $curve] levels"
    }
    set falling 0
    set previous ""
    foreach point $curve {
        lassign $point volts hertz
        if {$previous ne "" && $hertz <= $previous} {
            incr falling
        }
        set previous $hertz
    }
    set span [expr {[lindex $curve end 1] / [lindex $curve 0 1]}]
    return [dict create span_ratio $span falling_steps $falling]
}

# The staircase comes from the input source; settle seconds are skipped at each level's start.
proc vcospan::measure {dataPath {settle 10e-9} {threshold 0.3}} {
    set data [wave::read $dataPath {time vin_drive ph_main}]
    set time [dict get $data time]
    set levels [wave::levels $time [dict get $data vin_drive] 1e-6 [expr {2 * $settle}]]
    set crossings [wave::crossings $time [dict get $data ph_main] $threshold rise]
    set curve {}
    foreach level $levels {
        lassign $level start stop volts
        lappend curve [list $volts [vcospan::frequency $crossings [expr {$start + $settle}] $stop]]
    }
    set curve [lsort -real -index 0 $curve]
    return [list $curve [vcospan::figures $curve]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [vcospan::measure [file join $env(SIGNOFF_DIR) vco.dat]] curve figures
        foreach point $curve {
            lassign $point volts hertz
            puts [format "vin %.3f V  ring %.2f MHz" $volts [expr {$hertz / 1e6}]]
            wave::figure [format "f%03d_mhz" [expr {round($volts * 1000)}]] [expr {$hertz / 1e6}]
        }
        wave::figure span_ratio [dict get $figures span_ratio]
        wave::figure falling_steps [dict get $figures falling_steps]
    } message]} {
        puts stderr "vco_span: $message"
        exit 1
    }
}
