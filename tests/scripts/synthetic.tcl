# Synthetic whole-circuit waveforms with a known answer
namespace eval synthetic {
    variable period 3.125e-9
    variable step 20e-12
    variable vdd 1.2
    variable supply {main 0.85 half 0.82}

    # each node swings over this many ring steps, so adjacent nodes cross at about 20 and 80 %
    variable width 1.6
}

# Share of the way from a node's resting level to its other level, at ring position theta
# (steps, 30 a period). Node k leaves its resting level at theta = k and returns at k + 15.
proc synthetic::moved {theta k} {
    variable width
    set u [expr {fmod($theta - $k + 7.5, 30.0)}]
    if {$u < 0} {
        set u [expr {$u + 30.0}]
    }
    set u [expr {$u - 7.5}]
    if {$u < 7.5} {
        set share [expr {($u + 0.5 * $width) / $width}]
    } else {
        set share [expr {(15.0 + 0.5 * $width - $u) / $width}]
    }
    return [expr {min(1.0, max(0.0, $share))}]
}

# Node k of a ring at position theta on supply vreg. Even nodes rest high.
proc synthetic::node {theta k vreg} {
    set share [synthetic::moved $theta $k]
    if {$k % 2 == 0} {
        return [expr {$vreg * (1.0 - $share)}]
    }
    return [expr {$vreg * $share}]
}

# The word that ideal latches give at ring position theta: q_k = 1 when node k is above node k+1.
proc synthetic::word {theta} {
    set bits {}
    for {set k 0} {$k < 15} {incr k} {
        lappend bits [expr {[synthetic::node $theta $k 1.0] > [synthetic::node $theta [expr {($k + 1) % 15}] 1.0]}]
    }
    return $bits
}

# Writes the vectors that the whole bench saves: a staircase on the input, a 320 MHz clock,
# both rings' 15 nodes and supplies, latch words sampled aperture seconds after each rising edge,
# the counts that the front end makes of those words, and a constant 4.2 mW.
# rates are ring steps per clock at each level (main; the half ring runs at 0.5 * rate + 20),
# offset is added to every count, and from level slipFrom on the main counts lose 30 steps.
# The counts trail the words by latency clocks, and the rate settles to each level with time
# constant tau. Options: samples a level, settle and record (the events file's settle and record_start), aperture (seconds from the
# clock edge to the latches' instant), mutate (a lambda of channel, edge index and word that
# returns the word that the latches deliver), drop (columns left out) and swap (each channel's
# words given to the other).
proc synthetic::write {path volts rates offset {slipFrom -1} {latency 6} {tau 0} args} {
    variable period
    variable step
    variable vdd
    variable supply
    set options [dict merge {samples 36 settle 25e-9 record 10e-9 aperture 70e-12 mutate "" drop {} swap 0} $args]
    set samplesPerLevel [dict get $options samples]
    set aperture [dict get $options aperture]
    set lead 5e-9
    set stop [expr {$lead + [llength $volts] * $samplesPerLevel * $period}]
    set events [open [file join [file dirname $path] whole.events] w]
    puts $events "record_start [dict get $options record]"
    puts $events "settle [dict get $options settle]"
    puts $events "check_start 2e-9"
    close $events

    # ring positions on the time grid
    set steps [expr {int(round($stop / $step))}]
    set theta(main) 3.3
    set theta(half) 6.9
    set rate(main) [lindex $rates 0]
    set times {}
    set levels {}
    foreach name {main half} {
        set track($name) {}
    }
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * $step}]
        set level [expr {min([llength $volts] - 1, int(max(0.0, $t - $lead) / ($samplesPerLevel * $period)))}]
        set target [lindex $rates $level]
        if {$tau > 0} {
            set rate(main) [expr {$rate(main) + ($target - $rate(main)) * $step / $tau}]
        } else {
            set rate(main) $target
        }
        set rate(half) [expr {0.5 * $rate(main) + 20}]
        foreach name {main half} {
            set theta($name) [expr {$theta($name) + $rate($name) * $step / $period}]
            lappend track($name) $theta($name)
        }
        lappend times $t
        lappend levels $level
    }

    # latch words and counts at each clock edge (rising 50 ps after the period starts, 50 ps edges)
    set edges [expr {int(floor(($stop - 25e-12) / $period))}]
    foreach name {main half} {
        set words($name) {}
        set counts($name) {}
        set queue($name) [lrepeat $latency 0]
        set previous($name) ""
    }
    for {set n 0} {$n <= $edges} {incr n} {
        set instant [expr {$n * $period + 25e-12 + $aperture}]
        set index [expr {min($steps - 1, int($instant / $step))}]
        set fraction [expr {($instant - $index * $step) / $step}]
        foreach name {main half} {
            set position [expr {[lindex $track($name) $index] + $fraction * ([lindex $track($name) $index+1] - [lindex $track($name) $index])}]
            set word [synthetic::word $position]
            set ideal [codeerror::decode $word]
            if {[dict get $options mutate] ne ""} {
                set word [apply [dict get $options mutate] $name $n $word]
            }
            lappend words($name) $word
            set decoded [codeerror::decode $word]

            # unwrapped phase: the decoded phase, taken to the turn of the ring's own position
            set turns [expr {round((floor($position) - $ideal) / 30.0)}]
            set unwrapped [expr {$decoded + 30 * $turns}]
            if {$previous($name) eq ""} {
                set advance 0
            } else {
                set advance [expr {$unwrapped - $previous($name)}]
            }
            set previous($name) $unwrapped
            lappend queue($name) [expr {$advance + $offset}]
            set count [lindex $queue($name) 0]
            set queue($name) [lrange $queue($name) 1 end]
            if {$name eq "main" && $slipFrom >= 0 && [lindex $levels $index] >= $slipFrom} {
                incr count -30
            }
            lappend counts($name) $count
        }
    }
    if {[dict get $options swap]} {
        lassign [list $words(half) $words(main)] words(main) words(half)
    }

    # columns
    set header {time v(vin_drive) v(clk) v(count_main) v(count_half) v(supply_mw) v(xdut.vreg_main) v(xdut.vreg_half)}
    foreach name {main half} {
        for {set k 0} {$k < 15} {incr k} {
            lappend header v(xdut.ph_$name$k)
        }
    }
    foreach name {main half} {
        for {set k 0} {$k < 15} {incr k} {
            lappend header v(q_$name$k)
        }
    }
    set keep {}
    foreach column $header {
        lappend keep [expr {[regsub {^v\((.*)\)$} $column {\1}] ni [dict get $options drop]}]
    }
    set channel [open $path w]
    puts $channel [join [lmap column $header use $keep {if {$use} {set column} continue}] " "]
    foreach t $times level $levels thetaMain $track(main) thetaHalf $track(half) {
        set within [expr {fmod($t, $period)}]
        if {$within < 50e-12} {
            set clock [expr {$vdd * $within / 50e-12}]
        } elseif {$within < 0.5 * $period} {
            set clock $vdd
        } elseif {$within < 0.5 * $period + 50e-12} {
            set clock [expr {$vdd * (1 - ($within - 0.5 * $period) / 50e-12)}]
        } else {
            set clock 0.0
        }

        # a word resolves 300 ps after its edge and holds until the next one resolves
        set n [expr {int(floor(($t - 300e-12) / $period))}]
        set row [list [format %.6e $t] [format %.6f [lindex $volts $level]] [format %.4f $clock]]
        foreach name {main half} {
            set count 0
            if {$n >= 0} {
                set count [lindex $counts($name) $n]
            }
            lappend row $count
        }
        lappend row 4.2 [dict get $supply main] [dict get $supply half]
        foreach name {main half} position [list $thetaMain $thetaHalf] {
            for {set k 0} {$k < 15} {incr k} {
                lappend row [format %.5f [synthetic::node $position $k [dict get $supply $name]]]
            }
        }
        foreach name {main half} {
            if {$n >= 0} {
                set word [lindex $words($name) $n]
            } else {
                set word [lrepeat 15 0]
            }
            foreach bit $word {
                lappend row [expr {$bit ? $vdd : 0}]
            }
        }
        puts $channel [join [lmap value $row use $keep {if {$use} {set value} continue}] " "]
    }
    close $channel
}
