# Decoded count against ring edge rate, whole-circuit bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval codeerror {
    variable steps 30
    variable jumpLimit 14

    # The front end's count trails the latch decision by this many clocks, so the ring's rate is
    # taken over the decisions that the counts hold, not over the clocks at which they are read.
    variable latency 6
}

# Folds x into [-15, 15).
proc codeerror::fold {x} {
    variable steps
    set half [expr {$steps / 2.0}]
    return [expr {$x - $steps * floor(($x + $half) / $steps)}]
}

# Ring edge rate per clock over [first, last]: 30 steps a period, from interpolated rising crossings.
proc codeerror::rate {crossings first last samples} {
    variable steps
    set phases {}
    foreach t [list $first $last] {
        set index -1
        foreach crossing $crossings {
            if {$crossing > $t} {
                break
            }
            incr index
        }
        if {$index < 0 || $index + 1 >= [llength $crossings]} {
            error "ring crossings do not cover the window $first to $last"
        }
        set t0 [lindex $crossings $index]
        set t1 [lindex $crossings $index+1]
        lappend phases [expr {$index + ($t - $t0) / ($t1 - $t0)}]
    }
    return [expr {$steps * ([lindex $phases 1] - [lindex $phases 0]) / double($samples)}]
}

proc codeerror::mean {values} {
    if {[llength $values] == 0} {
        error "no samples to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Worst error over levels and channels. Each channel is a list of levels, each a dict with
# counts (decoded counts of its samples) and rate (ring steps per clock over the same samples).
# A jump between successive counts above the limit is returned as the figure itself.
proc codeerror::worst {channels {jumps {}}} {
    variable jumpLimit
    set worst 0.0
    foreach jump $jumps {
        if {abs($jump) > $jumpLimit && abs($jump) > $worst} {
            set worst [expr {abs(double($jump))}]
        }
    }
    if {$worst > 0} {
        return $worst
    }
    foreach levels $channels {
        if {[llength $levels] < 3} {
            error "a staircase needs three levels or more, not [llength $levels]"
        }
        set first [lindex $levels 0]
        set count1 [codeerror::mean [dict get $first counts]]
        set rate1 [dict get $first rate]
        set worst [expr {max($worst, abs([codeerror::fold [expr {$count1 - $rate1}]]))}]
        foreach level [lrange $levels 1 end] {
            set count [codeerror::mean [dict get $level counts]]
            set rate [dict get $level rate]
            set worst [expr {max($worst, abs(($count - $count1) - ($rate - $rate1)))}]
        }
    }
    return $worst
}

# Count jumps between successive samples.
proc codeerror::jumps {counts} {
    set found {}
    foreach previous [lrange $counts 0 end-1] next [lrange $counts 1 end] {
        lappend found [expr {$next - $previous}]
    }
    return $found
}

# Reads the bench's waveforms and returns a dict of figures.
# The staircase is found from the input source, the samples from the clock's rising edges, and the
# counts are read half a period after each edge. The events file's settle seconds are skipped at
# the start of a level, and every edge before its record_start (the decoder's reset and first samples).
proc codeerror::measure {dataPath eventsPath} {
    variable latency
    set events [wave::events $eventsPath {record_start settle}]
    set recordStart [dict get $events record_start]
    set settle [dict get $events settle]
    set names {time vin_drive clk ph_main ph_half count_main count_half supply_mw}
    set data [wave::read $dataPath $names]
    set time [dict get $data time]
    set clock [dict get $data clk]
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 0.5} {
        error "the clock does not toggle"
    }
    set edges [wave::crossings $time $clock [expr {($high + $low) / 2}] rise]
    if {[llength $edges] < 3} {
        error "too few clock edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set levels [wave::levels $time [dict get $data vin_drive] 1e-6 [expr {4 * $settle}]]
    if {[llength $levels] < 3} {
        error "the input holds [llength $levels] levels, and the staircase needs three or more"
    }

    set figures {}
    set channels {}
    set allJumps {}
    foreach channel {main half} {
        set crossings [wave::crossings $time [dict get $data ph_$channel] 0.4 rise]
        set countWave [dict get $data count_$channel]
        set perLevel {}
        set measured {}
        foreach level $levels {
            lassign $level start stop volts
            set window {}
            foreach edge $edges {
                if {$edge >= max($start + $settle, $recordStart) && $edge + $period <= $stop} {
                    lappend window $edge
                }
            }
            if {[llength $window] < 8} {
                error "level at $volts V holds [llength $window] samples after settling"
            }
            set first [expr {[lsearch -exact -real $edges [lindex $window 0]] - $latency}]
            set last [expr {$first + [llength $window] - 1}]
            if {$first < 0} {
                error "the level at $volts V starts within $latency clocks of the first edge"
            }
            set counts {}
            foreach edge [lrange $window 1 end] {
                set value [wave::at $time $countWave [expr {$edge + 0.5 * $period}]]
                if {abs($value - round($value)) > 0.1} {
                    error "count $value at [expr {$edge + 0.5 * $period}] s is not a whole number"
                }
                lappend counts [expr {round($value)}]
            }
            set samples [llength $counts]
            set rate [codeerror::rate $crossings [lindex $edges $first] [lindex $edges $last] $samples]
            lappend perLevel [dict create counts $counts rate $rate]
            lappend measured $counts
            set allJumps [concat $allJumps [codeerror::jumps $counts]]
        }
        lappend channels $perLevel
        dict set figures $channel $perLevel
    }
    set power {}
    foreach level $levels {
        lassign $level start stop
        lappend power [wave::mean $time [dict get $data supply_mw] [expr {max($start + $settle, $recordStart)}] $stop]
    }
    dict set figures levels $levels
    dict set figures power $power
    dict set figures code_error_lsb [codeerror::worst $channels $allJumps]
    return $figures
}

proc codeerror::report {figures} {
    set index 0
    foreach level [dict get $figures levels] main [dict get $figures main] half [dict get $figures half] power [dict get $figures power] {
        incr index
        set countMain [codeerror::mean [dict get $main counts]]
        set countHalf [codeerror::mean [dict get $half counts]]
        puts [format "level%d: vin %.4f V  main count %.4f rate %.4f  half count %.4f rate %.4f  2*half-main %.4f  %.4f mW" \
                  $index [lindex $level 2] $countMain [dict get $main rate] $countHalf [dict get $half rate] \
                  [expr {2 * $countHalf - $countMain}] $power]
        wave::figure level${index}_mw $power
        wave::figure level${index}_split [expr {2 * $countHalf - $countMain}]
    }
    wave::figure analog_mw [codeerror::mean [dict get $figures power]]
    wave::figure code_error_lsb [dict get $figures code_error_lsb]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {codeerror::report [codeerror::measure [file join $env(SIGNOFF_DIR) whole.dat] [file join $env(SIGNOFF_DIR) whole.events]]} message]} {
        puts stderr "code_error: $message"
        exit 1
    }
}
