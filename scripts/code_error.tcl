# Decoded count against ring edge rate, and every latch word against its ring, whole-circuit bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval codeerror {
    variable steps 30
    variable jumpLimit 14

    # The front end's count trails the latch decision by this many clocks, so the ring's rate is
    # taken over the decisions that the counts hold, not over the clocks at which they are read.
    variable latency 6

    # per-sample check
    variable channels {main half}
    variable stages 15
    # The new latch samples up to about 250 ps after the clock at slow, so crossings are searched
    # for well past that.
    variable window 450e-12
    variable tieWindow 10e-12
    variable qBand 0.25
    variable minimumCrossings 4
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

# Phase 0 to 29 of a latch word q0 to q14, as rtl/jiaro_decode.sv decodes it.
proc codeerror::decode {bits} {
    variable stages
    if {[llength $bits] != $stages} {
        error "a latch word holds $stages bits, not [llength $bits]"
    }
    set thermo {}
    set k 0
    foreach bit $bits {
        lappend thermo [expr {$bit ^ ($k & 1)}]
        incr k
    }
    set ones [tcl::mathop::+ {*}$thermo]
    lassign $thermo t0 t1
    set t14 [lindex $thermo 14]
    if {$t0 && $t14 && $ones == 2} {
        return 29
    }
    if {!$t0 && !$t14 && $ones == 13} {
        return 14
    }
    if {($t0 && $t1) || ($t0 && !$t14) || ($t1 && !$t14)} {
        return [expr {$ones - 1}]
    }
    return [expr {29 - $ones}]
}

# Every phase that a word can decode to when its tie bits take either value.
proc codeerror::accepted {bits ties} {
    set words [list $bits]
    foreach k $ties {
        set grown {}
        foreach word $words {
            lappend grown [lreplace $word $k $k 0] [lreplace $word $k $k 1]
        }
        set words $grown
    }
    set phases {}
    foreach word $words {
        lappend phases [codeerror::decode $word]
    }
    return [lsort -integer -unique $phases]
}

# Linear interpolation from a known index onward, for many reads in time order.
proc codeerror::read_at {times values t hint} {
    upvar $hint index
    set last [expr {[llength $times] - 2}]
    if {$index > $last} {
        set index $last
    }
    while {$index > 0 && [lindex $times $index] > $t} {
        incr index -1
    }
    while {$index < $last && [lindex $times $index+1] <= $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Latch k gives q = 1 when phase k is above phase k+1. Returns every crossing of a channel's pairs
# within the window after each clock edge as {delay kind seen}: the delay from the edge, upper or
# lower (the pair's common mode against half the ring's supply), and whether the latch, read at
# the next edge, decided on the sign after the crossing.
proc codeerror::crossings_after {data channel edges vdd} {
    variable stages
    variable window
    set times [dict get $data time]
    set supply [dict get $data xdut.vreg_$channel]
    set found {}
    for {set k 0} {$k < $stages} {incr k} {
        set node [dict get $data xdut.ph_$channel$k]
        set neighbour [dict get $data xdut.ph_$channel[expr {($k + 1) % $stages}]]
        set q [dict get $data q_$channel$k]
        set hint 0
        set captureHint 0
        foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
            set index [wave::index $times $edge]
            set previous ""
            set crossing ""
            while {$index < [llength $times] - 1} {
                set t [lindex $times $index]
                if {$t > $edge + $window} {
                    break
                }
                set difference [expr {[lindex $node $index] - [lindex $neighbour $index]}]
                if {$previous ne "" && $t >= $edge && ($difference > 0) != ([lindex $previous 1] > 0)} {
                    lassign $previous t0 d0
                    set at [expr {$t0 + ($t - $t0) * $d0 / ($d0 - $difference)}]
                    if {$at >= $edge} {
                        set crossing [list $at [expr {$difference > 0}]]
                    }
                }
                set previous [list $t $difference]
                incr index
            }
            if {$crossing eq ""} {
                continue
            }
            lassign $crossing at after
            set common [expr {0.5 * ([codeerror::read_at $times $node $at hint] + [codeerror::read_at $times $neighbour $at hint])}]
            set kind [expr {$common > 0.5 * [codeerror::read_at $times $supply $at hint] ? "upper" : "lower"}]
            set decision [expr {[codeerror::read_at $times $q $next captureHint] > 0.5 * $vdd}]
            lappend found [list [expr {$at - $edge}] $kind [expr {$decision == $after}]]
        }
    }
    return $found
}

# The aperture of one kind of crossing: the delay after the clock edge that separates crossings
# the latches saw (decided on the new sign) from those they did not, with fewest exceptions.
# Returns {delay below above exceptions}, the delay being the middle of the gap between the
# crossings on either side of it.
proc codeerror::aperture {crossings} {
    variable minimumCrossings
    set sorted [lsort -real -index 0 $crossings]
    set count [llength $sorted]
    if {$count < 2 * $minimumCrossings} {
        error "$count crossings are too few to place an aperture"
    }

    # exceptions with the threshold just before sorted item i: crossings before it that the
    # latches missed, and crossings from it on that they saw
    set exceptions 0
    foreach item $sorted {
        incr exceptions [lindex $item 2]
    }
    set best ""
    set first -1
    set last -1
    for {set i 0} {$i <= $count} {incr i} {
        if {$best eq "" || $exceptions < $best} {
            set best $exceptions
            set first $i
            set last $i
        } elseif {$exceptions == $best && $last == $i - 1} {
            set last $i
        }
        if {$i < $count} {
            incr exceptions [expr {[lindex $sorted $i 2] ? -1 : 1}]
        }
    }
    if {$first < $minimumCrossings || $last > $count - $minimumCrossings} {
        error "the latches' decisions place no aperture inside the crossings after the clock edge"
    }
    set below [lindex $sorted $first-1 0]
    set above [lindex $sorted $last 0]
    return [list [expr {0.5 * ($below + $above)}] $below $above $best]
}

# Compares every latch word with the ring's own phase at its sampling instants.
# Each latch samples at the clock edge plus the aperture of its kind of crossing, upper or lower
# (the pair's common mode above or below half the ring's supply). Its word is read at the next
# clock edge, where the front end captures it. A pair whose inputs cross within tieWindow of its
# instant may be decided either way, so a sample passes if its decoded phase is any that the
# ring's word gives with its tied bits free. A q within qBand of the supply from mid-supply at
# capture is a wrong decision of its own.
proc codeerror::samples {data edges vdd apertures} {
    variable channels
    variable stages
    variable tieWindow
    variable qBand
    set times [dict get $data time]
    set errors 0
    set wrong {}
    set reports {}
    foreach channel $channels {
        set supply [dict get $data xdut.vreg_$channel]
        set nodes {}
        set words {}
        for {set k 0} {$k < $stages} {incr k} {
            lappend nodes [dict get $data xdut.ph_$channel$k]
            lappend words [dict get $data q_$channel$k]
        }
        set perLatch [lrepeat $stages 0]
        set hint 0
        set captureHint 0
        foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
            set ideal {}
            set actual {}
            set ties {}
            set unresolved 0
            for {set k 0} {$k < $stages} {incr k} {
                set node [lindex $nodes $k]
                set neighbour [lindex $nodes [expr {($k + 1) % $stages}]]
                set instant [expr {$edge + [dict get $apertures lower]}]
                set ring [codeerror::read_at $times $supply $instant hint]
                set common [expr {0.5 * ([codeerror::read_at $times $node $instant hint] + [codeerror::read_at $times $neighbour $instant hint])}]
                if {$common > 0.5 * $ring} {
                    set instant [expr {$edge + [dict get $apertures upper]}]
                }
                set difference [expr {[codeerror::read_at $times $node $instant hint] - [codeerror::read_at $times $neighbour $instant hint]}]
                set before [expr {$instant - $tieWindow}]
                set after [expr {$instant + $tieWindow}]
                set early [expr {[codeerror::read_at $times $node $before hint] - [codeerror::read_at $times $neighbour $before hint]}]
                set late [expr {[codeerror::read_at $times $node $after hint] - [codeerror::read_at $times $neighbour $after hint]}]
                set tie [expr {($early > 0) != ($late > 0)}]
                if {$tie} {
                    lappend ties $k
                }
                set bit [expr {$difference > 0}]
                lappend ideal $bit
                set q [codeerror::read_at $times [lindex $words $k] $next captureHint]
                set decision [expr {$q > 0.5 * $vdd}]
                lappend actual $decision
                if {abs($q - 0.5 * $vdd) < $qBand * $vdd} {
                    set unresolved 1
                    lset perLatch $k [expr {[lindex $perLatch $k] + 1}]
                } elseif {!$tie && $decision != $bit} {
                    lset perLatch $k [expr {[lindex $perLatch $k] + 1}]
                }
            }
            set decoded [codeerror::decode $actual]
            set allowed [codeerror::accepted $ideal $ties]
            if {$unresolved || $decoded ni $allowed} {
                incr errors
                lappend reports [format "%s at %.3f ns: decoded %d, ring %s, word %s" $channel [expr {$edge * 1e9}] \
                                     $decoded [join $allowed " or "] [join $actual ""]]
            }
        }
        dict set wrong $channel $perLatch
    }
    return [dict create errors $errors latches $wrong reports $reports]
}

# Clock edges after start, each with a next edge at which its word is captured.
proc codeerror::checked_edges {edges start} {
    set found {}
    foreach edge $edges {
        if {$edge >= $start} {
            lappend found $edge
        }
    }
    if {[llength $found] < 2} {
        error "no clock edge to check after $start s"
    }
    return $found
}

# The per-sample figures from the bench's vectors: apertures placed from every channel's crossings,
# then every sample checked.
proc codeerror::check_samples {data edges vdd start} {
    variable channels
    set edges [codeerror::checked_edges $edges $start]
    set byKind [dict create lower {} upper {}]
    foreach channel $channels {
        foreach crossing [codeerror::crossings_after $data $channel $edges $vdd] {
            lassign $crossing delay kind seen
            dict lappend byKind $kind [list $delay $kind $seen]
        }
    }
    set apertures {}
    set fits {}
    foreach kind {lower upper} {
        set fit [codeerror::aperture [dict get $byKind $kind]]
        dict set apertures $kind [lindex $fit 0]
        dict set fits $kind $fit
    }
    set result [codeerror::samples $data $edges $vdd $apertures]
    dict set result apertures $fits
    dict set result checked [expr {[llength $edges] - 1}]
    return $result
}

# Reads the bench's waveforms and returns a dict of figures.
# The staircase is found from the input source, the samples from the clock's rising edges, and the
# counts are read half a period after each edge. The events file's settle seconds are skipped at
# the start of a level, and every edge before its record_start (the decoder's reset and first samples).
# Latch words are checked from check_start (the reset's release).
proc codeerror::measure {dataPath eventsPath} {
    variable latency
    variable channels
    variable stages
    set events [wave::events $eventsPath {record_start settle check_start}]
    set recordStart [dict get $events record_start]
    set settle [dict get $events settle]
    set names {time vin_drive clk count_main count_half supply_mw}
    foreach channel $channels {
        lappend names xdut.vreg_$channel
        for {set k 0} {$k < $stages} {incr k} {
            lappend names xdut.ph_$channel$k q_$channel$k
        }
    }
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
    set perChannel {}
    set allJumps {}
    foreach channel $channels {
        set crossings [wave::crossings $time [dict get $data xdut.ph_${channel}0] 0.4 rise]
        set countWave [dict get $data count_$channel]
        set perLevel {}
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
            set allJumps [concat $allJumps [codeerror::jumps $counts]]
        }
        lappend perChannel $perLevel
        dict set figures $channel $perLevel
    }
    set power {}
    foreach level $levels {
        lassign $level start stop
        lappend power [wave::mean $time [dict get $data supply_mw] [expr {max($start + $settle, $recordStart)}] $stop]
    }
    dict set figures levels $levels
    dict set figures power $power
    dict set figures code_error_lsb [codeerror::worst $perChannel $allJumps]
    dict set figures samples [codeerror::check_samples $data $edges $high [dict get $events check_start]]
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

    set check [dict get $figures samples]
    foreach kind {lower upper} {
        lassign [dict get $check apertures $kind] delay below above exceptions
        puts [format "aperture at %s crossings: %.1f ps, between crossings at %.1f and %.1f ps, %d exceptions" \
                  $kind [expr {$delay * 1e12}] [expr {$below * 1e12}] [expr {$above * 1e12}] $exceptions]
        wave::figure aperture_${kind}_ps [expr {$delay * 1e12}]
    }
    set total 0
    foreach channel [dict keys [dict get $check latches]] {
        set perLatch [dict get $check latches $channel]
        puts "wrong decisions of the $channel latches 0 to 14: $perLatch"
        incr total [tcl::mathop::+ {*}$perLatch]
    }
    foreach line [lrange [dict get $check reports] 0 19] {
        puts "sample error: $line"
    }
    puts "samples checked: [dict get $check checked] a channel"
    wave::figure latch_errors $total
    wave::figure sample_errors [dict get $check errors]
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
