# Latch decisions in the running array against the sign of each pair, array bench
#
# Latch k compares ph[k] with ph[k+1] (ph14 with ph0) and should give q = 1 when ph[k] is above.
# Its decision at a clock edge is q one period after that edge's 50 % crossing on clk, the array's
# clock input. The latch samples its pair at some instant after that edge, which this script finds
# from the decisions themselves, within 0 to 400 ps after the edge, for each latch and each crossing
# (upper: the pair crosses above vreg / 2, lower: below):
#   - on a 1 ps grid over that window, a decision disagrees at an instant when the pair's sign there
#     is against it;
#   - the latch's instant at a crossing is the one where fewest of its decisions there disagree (the
#     middle of the longest run of such instants), and every decision that disagrees at it is wrong.
#     A decision whose pair keeps its sign through the window is judged where the pair differs most:
#     it is wrong if its pair is against it throughout, since no instant could explain it.
#   - near-tie: a decision whose pair differs by less than 0.1 mV at the latch's instant is counted
#     neither right nor wrong (0.1 mV is a tenth of the 1 mV that the latch bench decides). Such
#     decisions are printed and counted as ties.
#   - a q between 20 % and 80 % of the supply when it is read is undecided, and counts as wrong.
# The aperture printed for a crossing is the middle of the range of instants that serves every
# latch there, when there is one, and otherwise the median of the middles of each latch's own
# range; every latch's range is printed. The difference is upper minus lower, with the range of
# differences that the decisions allow when both crossings have a common range.
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval array {
    variable window 400e-12
    variable grid 1e-12
    variable margin 0.1e-3
    variable stages 15
}

# Values of a column on times start, start + step, ... (count of them), in one forward pass.
proc array::resample {times values start step count} {
    set index [wave::index $times $start]
    set last [expr {[llength $times] - 1}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $i * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# The judged clock edges: 50 % crossings of clk near edge_start + n * period, n from skip on.
proc array::clocks {times clock events} {
    set supply [dict get $events supply]
    set period [dict get $events period]
    set rises [wave::crossings $times $clock [expr {0.5 * $supply}] rise]
    set result {}
    set first [dict get $events skip]
    set count [dict get $events count]
    if {![string is integer -strict $first] || ![string is integer -strict $count] || $count < 1} {
        error "skip $first and count $count are not whole numbers of clocks"
    }
    for {set n $first} {$n < $first + $count} {incr n} {
        set nominal [expr {[dict get $events edge_start] + $n * $period}]
        set near [wave::inside $rises [expr {$nominal - 0.25 * $period}] [expr {$nominal + 0.5 * $period}]]
        if {[llength $near] != 1} {
            error "[llength $near] rising clock edges near [format %.3f [expr {$nominal * 1e9}]] ns, not one"
        }
        set edge [lindex $near 0]
        if {$edge + $period > [lindex $times end] + 1e-15} {
            error "the run ends before the decision of the clock at [format %.3f [expr {$edge * 1e9}]] ns is read"
        }
        lappend result [list $n $edge]
    }
    return $result
}

# Every decision: a dict of clock, latch, decision (1, 0 or undecided), crossing (upper, lower or
# steady), and the pair's difference on the window's grid.
proc array::decisions {data events} {
    variable window
    variable grid
    variable stages
    set times [dict get $data time]
    set supply [dict get $events supply]
    set period [dict get $events period]
    set points [expr {int(round($window / $grid)) + 1}]
    set result {}
    foreach clock [array::clocks $times [dict get $data clk] $events] {
        lassign $clock n edge
        set phases {}
        for {set k 0} {$k < $stages} {incr k} {
            lappend phases [array::resample $times [dict get $data ph_main$k] $edge $grid $points]
        }
        set half [expr {0.5 * [wave::at $times [dict get $data vreg_main] $edge]}]
        for {set k 0} {$k < $stages} {incr k} {
            set level [wave::at $times [dict get $data q$k] [expr {$edge + $period}]]
            if {$level > 0.8 * $supply} {
                set decision 1
            } elseif {$level < 0.2 * $supply} {
                set decision 0
            } else {
                set decision undecided
            }
            set upper [lindex $phases $k]
            set lower [lindex $phases [expr {($k + 1) % $stages}]]
            set difference [lmap a $upper b $lower {expr {$a - $b}}]
            set crossing steady
            for {set i 1} {$i < $points} {incr i} {
                set before [lindex $difference [expr {$i - 1}]]
                set after [lindex $difference $i]
                if {($before < 0) != ($after < 0)} {
                    set common [expr {0.25 * ([lindex $upper $i] + [lindex $lower $i] + [lindex $upper $i-1] + [lindex $lower $i-1])}]
                    set crossing [expr {$common > $half ? "upper" : "lower"}]
                    break
                }
            }
            lappend result [dict create clock $n edge $edge latch $k decision $decision crossing $crossing \
                                difference $difference level $level]
        }
    }
    return $result
}

# At grid point i: -1 if the decision disagrees with its pair, 1 if it agrees, 0 for a near-tie.
proc array::verdict {decision i} {
    variable margin
    set value [lindex [dict get $decision difference] $i]
    if {abs($value) < $margin} {
        return 0
    }
    set sign [expr {$value > 0}]
    return [expr {$sign == [dict get $decision decision] ? 1 : -1}]
}

# Files a decision judged at instant index (in steps of grid) as wrong, a near-tie, or neither.
proc array::judge {decision index grid wrongName tiesName} {
    upvar $wrongName wrong $tiesName ties
    set verdict [array::verdict $decision $index]
    set entry [dict merge $decision [dict create instant [expr {$index * $grid}] \
                                         at [lindex [dict get $decision difference] $index]]]
    if {$verdict < 0} {
        lappend wrong $entry
    } elseif {$verdict == 0} {
        lappend ties $entry
    }
}

# The instant that explains a set of decisions best: {index first last disagreeing}, where first and
# last bound the longest run of grid points with the fewest disagreeing decisions.
proc array::instant {decisions points} {
    set counts {}
    for {set i 0} {$i < $points} {incr i} {
        set count 0
        foreach decision $decisions {
            if {[array::verdict $decision $i] < 0} {
                incr count
            }
        }
        lappend counts $count
    }
    set fewest [tcl::mathfunc::min {*}$counts]
    set best {-1 -1}
    set start -1
    for {set i 0} {$i <= $points} {incr i} {
        set at [expr {$i < $points && [lindex $counts $i] == $fewest}]
        if {$at && $start < 0} {
            set start $i
        } elseif {!$at && $start >= 0} {
            if {$i - 1 - $start > [lindex $best 1] - [lindex $best 0]} {
                set best [list $start [expr {$i - 1}]]
            }
            set start -1
        }
    }
    lassign $best first last
    return [list [expr {($first + $last) / 2}] $first $last $fewest]
}

proc array::measure {dataPath eventsPath} {
    variable window
    variable grid
    variable stages
    set events [wave::events $eventsPath {edge_start period skip count supply}]
    set wanted [list time clk vreg_main]
    for {set k 0} {$k < $stages} {incr k} {
        lappend wanted ph_main$k q$k
    }
    set data [wave::read $dataPath $wanted]
    set points [expr {int(round($window / $grid)) + 1}]
    set decisions [array::decisions $data $events]

    set wrong {}
    set ties {}
    foreach decision $decisions {
        if {[dict get $decision decision] eq "undecided"} {
            lappend wrong [dict merge $decision {instant "" at ""}]
        } elseif {[dict get $decision crossing] eq "steady"} {
            # the pair keeps its sign through the window: judged where it differs most
            set index 0
            set most -1
            set i 0
            foreach value [dict get $decision difference] {
                if {abs($value) > $most} {
                    set most [expr {abs($value)}]
                    set index $i
                }
                incr i
            }
            array::judge $decision $index $grid wrong ties
        }
    }
    set apertures {}
    foreach crossing {upper lower} {
        set runs {}
        for {set k 0} {$k < $stages} {incr k} {
            set own {}
            foreach decision $decisions {
                if {[dict get $decision latch] == $k && [dict get $decision decision] ne "undecided" \
                        && [dict get $decision crossing] eq $crossing} {
                    lappend own $decision
                }
            }
            if {![llength $own]} {
                continue
            }
            lassign [array::instant $own $points] index first last
            lappend runs [list $k $first $last]
            foreach decision $own {
                array::judge $decision $index $grid wrong ties
            }
        }
        # the range that every latch's run allows
        set low 0
        set high [expr {$points - 1}]
        foreach run $runs {
            lassign $run k first last
            set low [expr {max($low, $first)}]
            set high [expr {min($high, $last)}]
        }
        dict set apertures $crossing [dict create latches [llength $runs] runs $runs \
                                          low [expr {$low * $grid}] high [expr {$high * $grid}] \
                                          consistent [expr {[llength $runs] > 0 && $low <= $high}] \
                                          open_low [expr {$low == 0}] open_high [expr {$high == $points - 1}]]
    }
    return [dict create decisions [llength $decisions] wrong $wrong ties $ties apertures $apertures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [array::measure [file join $env(SIGNOFF_DIR) array.dat] [file join $env(SIGNOFF_DIR) array.events]]
        foreach entry [dict get $result wrong] {
            dict with entry {}
            set where [expr {$at eq "" ? "" : [format ", pair %+.2f mV at %.0f ps" [expr {$at * 1e3}] [expr {$instant * 1e12}]]}]
            puts [format "wrong: clock %d, latch %d decided %s (%s crossing%s)" $clock $latch $decision $crossing $where]
        }
        foreach entry [dict get $result ties] {
            dict with entry {}
            puts [format "near-tie, not counted: clock %d, latch %d decided %s, pair %+.3f mV" $clock $latch $decision [expr {$at * 1e3}]]
        }
        set middles {}
        set ranges {}
        dict for {crossing aperture} [dict get $result apertures] {
            dict with aperture {}
            if {!$latches} {
                puts "$crossing crossing: no latch saw its pair cross within 400 ps of a clock edge"
                continue
            }
            # one range serving every latch: its middle; otherwise the median of each latch's middle
            set instants [lsort -real [lmap run $runs {expr {0.5 * ([lindex $run 1] + [lindex $run 2])}}]]
            set count [llength $instants]
            set median [expr {$count % 2 ? [lindex $instants [expr {$count / 2}]] : 0.5 * ([lindex $instants [expr {$count / 2 - 1}]] + [lindex $instants [expr {$count / 2}]])}]
            if {$consistent} {
                set median [expr {0.5 * ($low + $high) * 1e12}]
                dict set ranges $crossing [list [expr {$low * 1e12}] [expr {$high * 1e12}]]
                puts [format "%s crossing: every decision of %d latches follows its pair at one instant %s to %s ps after the clock" \
                          $crossing $latches [expr {$open_low ? "from 0 (the window)" : [format "from %.0f" [expr {$low * 1e12}]]}] \
                          [expr {$open_high ? "400 (the window)" : [format "%.0f" [expr {$high * 1e12}]]}]]
            } else {
                puts [format "%s crossing: no one instant serves all %d latches; the median of their middles is printed; each latch's range (ps), 0 and 400 being the window's:" $crossing $latches]
            }
            dict set middles $crossing $median
            wave::figure aperture_${crossing}_ps $median
        }
        if {[dict exists $middles upper] && [dict exists $middles lower]} {
            wave::figure aperture_difference_ps [expr {[dict get $middles upper] - [dict get $middles lower]}]
            if {[dict exists $ranges upper] && [dict exists $ranges lower]} {
                lassign [dict get $ranges upper] upperLow upperHigh
                lassign [dict get $ranges lower] lowerLow lowerHigh
                puts [format "the decisions allow an aperture difference from %.0f to %.0f ps" \
                          [expr {$upperLow - $lowerHigh}] [expr {$upperHigh - $lowerLow}]]
            }
        }
        puts "[dict get $result decisions] decisions judged, [llength [dict get $result ties]] near-ties"
        wave::figure wrong_decisions [llength [dict get $result wrong]]
    } message]} {
        puts stderr "array_decisions: $message"
        exit 1
    }
}
