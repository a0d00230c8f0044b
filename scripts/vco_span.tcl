# Ring frequency against input level for both rings, vco bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval vcospan {}

# Ring phase in cycles at time t, interpolated between the rising crossings around it.
proc vcospan::phase_at {crossings t} {
    if {[llength $crossings] < 2 || $t < [lindex $crossings 0] || $t >= [lindex $crossings end]} {
        error "no ring crossing on both sides of [format %.4g $t] s"
    }
    set low [wave::index $crossings $t]
    set t0 [lindex $crossings $low]
    set t1 [lindex $crossings $low+1]
    return [expr {$low + ($t - $t0) / ($t1 - $t0)}]
}

# Mean frequency over [start, stop] from the phase advance. The window spans whole clock
# periods, so the latches' kickback at each clock edge averages out.
proc vcospan::frequency {crossings start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set advance [expr {[vcospan::phase_at $crossings $stop] - [vcospan::phase_at $crossings $start]}]
    return [expr {$advance / ($stop - $start)}]
}

# Fifth-order fit about vcm on alternate levels, checked on all of them: the worst misfit in % of span.
proc vcospan::misfit {curve vcm} {
    set span [expr {[lindex $curve end 1] - [lindex $curve 0 1]}]
    set scaled [lmap point $curve {list [expr {([lindex $point 0] - $vcm) / 0.1}] [lindex $point 1]}]
    set alternate {}
    foreach {even odd} $scaled {
        lappend alternate $even
    }
    set coefficients [wave::polyfit $alternate 5]
    set worst 0.0
    foreach point $scaled {
        lassign $point x hertz
        set worst [expr {max($worst, abs($hertz - [wave::polyval $coefficients $x]))}]
    }
    return [expr {100.0 * $worst / abs($span)}]
}

# Figures from a list of {volts hertz} pairs in rising input order.
proc vcospan::figures {curve vcm} {
    if {[llength $curve] < 11} {
        error "the sweep holds [llength $curve] levels, too few for a fifth-order check"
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
    return [dict create span_ratio $span falling_steps $falling misfit_pct [vcospan::misfit $curve $vcm]]
}

# Span alone, from the two end levels of a curve in rising input order.
proc vcospan::span {curve} {
    if {[llength $curve] != 2} {
        error "the span needs exactly the two end levels, not [llength $curve]"
    }
    lassign $curve low high
    if {[lindex $high 0] <= [lindex $low 0]} {
        error "the end levels are not in rising order"
    }
    return [dict create span_ratio [expr {[lindex $high 1] / [lindex $low 1]}]]
}

# Each level ends at start + (k + 1) * level + k * gap and is read over window seconds that end
# guard seconds before it. The gap, absent from the full sweep, lets a level that is entered from
# far away settle before its own 10 mV step.
proc vcospan::measure {dataPath eventsPath {threshold 0.3}} {
    set events [wave::events $eventsPath {start level count window guard vcm}]
    set gap 0.0
    dict with events {}
    set data [wave::read $dataPath {time vin_drive ph_main ph_half}]
    set time [dict get $data time]
    set result {}
    foreach ring {main half} {
        set crossings [wave::crossings $time [dict get $data ph_$ring] $threshold rise]
        set curve {}
        for {set k 0} {$k < int($count)} {incr k} {
            set stop [expr {$start + ($k + 1) * $level + $k * $gap - $guard}]
            set begin [expr {$stop - $window}]
            set volts [wave::at $time [dict get $data vin_drive] [expr {0.5 * ($begin + $stop)}]]
            lappend curve [list $volts [vcospan::frequency $crossings $begin $stop]]
        }
        set curve [lsort -real -index 0 $curve]
        if {int($count) == 2} {
            dict set result $ring [list $curve [vcospan::span $curve]]
        } else {
            dict set result $ring [list $curve [vcospan::figures $curve $vcm]]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [vcospan::measure [file join $env(SIGNOFF_DIR) vco.dat] [file join $env(SIGNOFF_DIR) vco.events]]
        lassign [dict get $result main] mainCurve
        lassign [dict get $result half] halfCurve
        foreach main $mainCurve half $halfCurve {
            puts [format "vin %.3f V  main %.2f MHz  half %.2f MHz" [lindex $main 0] \
                      [expr {[lindex $main 1] / 1e6}] [expr {[lindex $half 1] / 1e6}]]
        }
        foreach ring {main half} {
            set figures [lindex [dict get $result $ring] 1]
            puts "$ring ring:"
            dict for {name value} $figures {
                wave::figure $name $value
            }
        }
    } message]} {
        puts stderr "vco_span: $message"
        exit 1
    }
}
