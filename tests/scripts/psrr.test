# Tests of the rail rejection figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts psrr.tcl]

# vdd steps by 20 mV at 200 ns and carries a 1 MHz tone of 20 mV from 300 ns;
# vreg follows with the given DC and 1 MHz gains, the half channel with other gains, plus ring
# ripple and clock kickback at 320 MHz; the pass gates follow the rail by 0.97 (main) and 0.6 (half).
proc rail {folder dcMain toneMain dcHalf toneHalf {tone 20e-3}} {
    set events [open [file join $folder psrr.events] w]
    foreach {name value} {before_start 100e-9 before_stop 190e-9 after_start 240e-9 after_stop 290e-9
        tone_start 330e-9 tone_stop 490e-9 tone_hz 1e6 clock_hz 320e6} {
        puts $events "$name $value"
    }
    close $events
    set channel [open [file join $folder psrr.dat] w]
    puts $channel "time v(vdd_pin) v(vreg_main) v(vreg_half) v(ph_main) v(ph_half) v(gate_main) v(gate_half)"
    set pi2 [expr {2 * acos(-1)}]
    for {set k 0} {$k <= 50000} {incr k} {
        set t [expr {$k * 10e-12}]
        set step [expr {$t < 200e-9 ? 0 : 20e-3}]
        set wave [expr {$t < 300e-9 ? 0 : $tone * sin($pi2 * 1e6 * ($t - 300e-9))}]
        set kick [expr {1e-3 * sin($pi2 * 320e6 * $t) + 0.5e-3 * cos($pi2 * 640e6 * $t)}]
        set main [expr {0.85 + $step * $dcMain + $wave * $toneMain + 2e-3 * sin($pi2 * 563e6 * $t) + $kick}]
        set half [expr {0.80 + $step * $dcHalf + $wave * $toneHalf + 2e-3 * sin($pi2 * 611e6 * $t) + $kick}]
        puts $channel [format "%.5e %.7f %.9f %.9f %.5f %.5f %.7f %.7f" $t [expr {1.2 + $step + $wave}] $main $half \
                           [expr {0.4 + 0.4 * sin($pi2 * 563e6 * $t)}] [expr {0.4 + 0.4 * sin($pi2 * 611e6 * $t)}] \
                           [expr {0.7 + 0.97 * ($step + $wave)}] [expr {0.7 + 0.6 * ($step + $wave)}]]
    }
    close $channel
}

test psrr-known {known rejections come back, main and half apart} -setup {
    set folder [makeDirectory psrr-known]
    rail $folder 0.002 0.03 0.01 0.1
} -body {
    set figures [psrr::measure [file join $folder psrr.dat] [file join $folder psrr.events]]
    # 20 log10(1/0.002) = 53.98 dB, 20 log10(1/0.03) = 30.46 dB, within 0.1 dB
    lmap {channel name expected} {main dc_db 53.98 main f1m_db 30.46 main gate_ratio 0.97
        half dc_db 40.00 half f1m_db 20.00 half gate_ratio 0.60} {
        expr {abs([dict get $figures $channel $name] - $expected) < 0.1}
    }
} -cleanup {
    removeDirectory psrr-known
} -result {1 1 1 1 1 1}

test fit-short-arc {a tone fitted over a sixth of its period beside a constant keeps its amplitude and phase} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1700} {incr k} {
        set t [expr {3e-7 + $k * 1e-10}]
        lappend times $t
        lappend values [expr {0.3 + 5e-3 * cos(2 * acos(-1) * 1e6 * $t + 0.7)}]
    }
    lassign [wave::fit_tone $times $values 1e6] re im constant
    list [format %.5f [expr {1e3 * hypot($re, $im)}]] [format %.3f [expr {atan2($im, $re)}]] [format %.4f $constant]
} -result {5.00000 0.700 0.3000}

test double-average {two boxcars take out both ripples and keep a ramp} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend times $t
        lappend values [expr {0.5 + 1e6 * $t + 0.1 * sin(2 * acos(-1) * 7e8 * $t) + 0.05 * cos(2 * acos(-1) * 3.2e8 * $t)}]
    }
    set smooth [wave::double_average $times $values [expr {1 / 3.2e8}] [expr {1 / 7e8}] {10e-9 20e-9 30e-9}]
    lmap value $smooth {format %.5f $value}
} -result {0.51000 0.52000 0.53000}

test double-average-edge {an average that reaches past the record fails} -body {
    wave::double_average {0 1e-9 2e-9} {1 1 1} 1e-9 1e-9 {0.5e-9}
} -returnCodes error -match glob -result {*outside the waveform}

test period-means {period means of a ramp with ripple give the ramp} -body {
    set times {}
    set values {}
    set crossings {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend times $t
        lappend values [expr {0.5 + 1e6 * $t + 0.1 * sin(2 * acos(-1) * 5e8 * $t)}]
    }
    for {set k 1} {$k <= 9} {incr k} {
        lappend crossings [expr {$k * 2e-9}]
    }
    lassign [wave::period_means $times $values $crossings] middles means
    list [llength $means] [format %.3f [expr {1e9 * [lindex $middles 0]}]] [format %.6f [lindex $means 0]] [format %.6f [lindex $means end]]
} -result {8 3.000 0.503000 0.517000}

test psrr-sign {a vreg that falls with the rail gives the same figure} -setup {
    set folder [makeDirectory psrr-sign]
    rail $folder -0.002 -0.03 0.01 0.1
} -body {
    set figures [psrr::measure [file join $folder psrr.dat] [file join $folder psrr.events]]
    format %.1f [dict get $figures main dc_db]
} -cleanup {
    removeDirectory psrr-sign
} -result 54.0

test psrr-no-tone {a rail without its tone fails} -setup {
    set folder [makeDirectory psrr-no-tone]
    rail $folder 0.002 0.03 0.01 0.1 0
} -body {
    psrr::measure [file join $folder psrr.dat] [file join $folder psrr.events]
} -cleanup {
    removeDirectory psrr-no-tone
} -returnCodes error -match glob -result {the rail carries*}

test psrr-no-channel {a file with the rail alone fails} -setup {
    set folder [makeDirectory psrr-no-channel]
    rail $folder 0.002 0.03 0.01 0.1
    set channel [open [file join $folder psrr.dat] w]
    puts $channel "time v(vdd_pin)"
    puts $channel "0 1.2"
    puts $channel "1e-9 1.2"
    close $channel
} -body {
    psrr::measure [file join $folder psrr.dat] [file join $folder psrr.events]
} -cleanup {
    removeDirectory psrr-no-channel
} -returnCodes error -match glob -result {*holds no channel*}

test psrr-events {a missing events file fails} -body {
    psrr::measure /nonexistent/psrr.dat /nonexistent/psrr.events
} -returnCodes error -match glob -result {no events file*}

test psrr-garbled-events {a garbled events file fails} -setup {
    set folder [makeDirectory psrr-garbled]
    set channel [open [file join $folder psrr.events] w]
    puts $channel "before_start 1e-7 extra"
    close $channel
} -body {
    psrr::measure [file join $folder psrr.dat] [file join $folder psrr.events]
} -cleanup {
    removeDirectory psrr-garbled
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
