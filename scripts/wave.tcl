# Waveform arithmetic for the bench scripts
package require Tcl 8.6

namespace eval wave {}

# Reads a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.
# Returns a dict from vector name to a list of numbers; the first column is time.
# Names are taken in lower case, with v(...) unwrapped, so v(clk) is read as clk.
proc wave::read {path {wanted {}}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [string tolower [string trim [gets $channel]]]
    if {[llength $header] < 2 || [string is double -strict [lindex $header 0]]} {
        close $channel
        error "$path has no header of vector names"
    }
    set names {}
    foreach name $header {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names $name
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $channel
            error "$path line $row has [llength $line] fields, not $count"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                close $channel
                error "$path line $row: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two rows"
    }
    set result {}
    foreach name $names column $columns {
        dict set result $name $column
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$path has no vector $name (it has: $names)"
        }
    }
    return $result
}

# Times at which v passes level in the given direction (rise, fall or either), by linear interpolation.
proc wave::crossings {times values level {direction rise}} {
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below [expr {$previousValue < $level}]
        set above [expr {$value >= $level}]
        set rising [expr {$below && $above}]
        set falling [expr {!$below && !$above}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend found [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# Index of the last sample at or before t (0 before the first).
proc wave::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Value at time t, by linear interpolation (held at the ends).
proc wave::at {times values t} {
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    set low [wave::index $times $t]
    set high [expr {$low + 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The samples inside [start, stop] as {t v} pairs, with the window's ends interpolated.
proc wave::window_points {times values start stop} {
    set points [list [list $start [wave::at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [wave::at $times $values $stop]]
    return $points
}

# Integral of v(t) * weight(t) over [start, stop] by the trapezoid rule, the window cut exactly.
# weight is a lambda of one argument (time), or "" for a weight of one.
proc wave::integral {times values start stop {weight ""}} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window $start to $stop lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set points [wave::window_points $times $values $start $stop]
    set sum 0.0
    set previous ""
    foreach point $points {
        lassign $point time value
        if {$weight ne ""} {
            set value [expr {$value * [apply $weight $time]}]
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    return $sum
}

proc wave::mean {times values start stop} {
    return [expr {[wave::integral $times $values $start $stop] / ($stop - $start)}]
}

# Complex amplitude {re im} of the tone at frequency f over [start, stop]:
# v(t) = re*cos(2 pi f t) - im*sin(2 pi f t) + ..., for a window of whole periods.
proc wave::tone {times values start stop frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set length [expr {$stop - $start}]
    set cosine [wave::integral $times $values $start $stop [list t "expr {cos($omega * \$t)}"]]
    set sine [wave::integral $times $values $start $stop [list t "expr {sin($omega * \$t)}"]]
    return [list [expr {2.0 * $cosine / $length}] [expr {-2.0 * $sine / $length}]]
}

# As wave::tone, but by least squares over a window of any length: v(t) is fitted with a constant,
# a straight line and the tone, so a window shorter than one period still gives the tone's amplitude.
proc wave::fit_tone {times values start stop frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set middle [expr {0.5 * ($start + $stop)}]
    set points [wave::window_points $times $values $start $stop]
    set size 4
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set previous ""
    foreach point $points {
        lassign $point time value
        set basis [list 1.0 [expr {($time - $middle) / ($stop - $start)}] [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        if {$previous ne ""} {
            lassign $previous lastTime lastValue lastBasis
            set weight [expr {0.5 * ($time - $lastTime)}]
            for {set i 0} {$i < $size} {incr i} {
                set term [expr {$weight * ($value * [lindex $basis $i] + $lastValue * [lindex $lastBasis $i])}]
                lset right $i [expr {[lindex $right $i] + $term}]
                for {set j 0} {$j < $size} {incr j} {
                    set term [expr {$weight * ([lindex $basis $i] * [lindex $basis $j] + [lindex $lastBasis $i] * [lindex $lastBasis $j])}]
                    lset gram $i $j [expr {[lindex $gram $i $j] + $term}]
                }
            }
        }
        set previous [list $time $value $basis]
    }
    set solution [wave::solve $gram $right]
    return [list [lindex $solution 2] [expr {-[lindex $solution 3]}]]
}

# Solves the linear system a x = b by Gaussian elimination with partial pivoting.
proc wave::solve {a b} {
    set size [llength $b]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "singular system in a fit"
        }
        if {$pivot != $column} {
            set swap [lindex $a $pivot]
            lset a $pivot [lindex $a $column]
            lset a $column $swap
            set swap [lindex $b $pivot]
            lset b $pivot [lindex $b $column]
            lset b $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $column $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $column]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# As wave::tone, with a Hann window over [start, stop]; a tone on a bin keeps its amplitude,
# and leakage from tones off the bin grid (ring ripple) falls off fast.
proc wave::hann_tone {times values start stop frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set window [expr {2.0 * acos(-1) / ($stop - $start)}]
    set length [expr {$stop - $start}]
    set cosine [wave::integral $times $values $start $stop \
                    [list t "expr {(1 - cos($window * (\$t - $start))) * cos($omega * \$t)}"]]
    set sine [wave::integral $times $values $start $stop \
                  [list t "expr {(1 - cos($window * (\$t - $start))) * sin($omega * \$t)}"]]
    return [list [expr {2.0 * $cosine / $length}] [expr {-2.0 * $sine / $length}]]
}

# The crossings that fall inside [start, stop].
proc wave::inside {crossings start stop} {
    set found {}
    foreach t $crossings {
        if {$t >= $start && $t <= $stop} {
            lappend found $t
        }
    }
    return $found
}

# Running trapezoid integral of v(t), one entry per sample.
proc wave::cumulative {times values} {
    set sum 0.0
    set result [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend result $sum
    }
    return $result
}

# The running integral at any time t inside the waveform.
proc wave::cumulative_at {times values running t} {
    set low [wave::index $times $t]
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    set vt [wave::at $times $values $t]
    return [expr {[lindex $running $low] + 0.5 * ($v0 + $vt) * ($t - $t0)}]
}

# Mean of each ring period: {times means}, each at the middle of its period, which takes out the
# ring's own ripple.
proc wave::period_means {times values crossings} {
    set running [wave::cumulative $times $values]
    set middles {}
    set means {}
    set previous ""
    foreach crossing $crossings {
        set now [wave::cumulative_at $times $values $running $crossing]
        if {$previous ne ""} {
            lassign $previous start area
            lappend middles [expr {0.5 * ($start + $crossing)}]
            lappend means [expr {($now - $area) / ($crossing - $start)}]
        }
        set previous [list $crossing $now]
    }
    return [list $middles $means]
}

# Mean over the whole ring periods inside [start, stop], from the ring's rising crossings.
proc wave::period_mean {times values crossings start stop} {
    set inside [wave::inside $crossings $start $stop]
    if {[llength $inside] < 2} {
        error "no whole ring period between $start and $stop"
    }
    return [wave::mean $times $values [lindex $inside 0] [lindex $inside end]]
}

proc wave::magnitude {complex} {
    lassign $complex re im
    return [expr {hypot($re, $im)}]
}

proc wave::phase {complex} {
    lassign $complex re im
    return [expr {atan2($im, $re)}]
}

# Flat stretches of a staircase: {start stop level} for each run of samples within tolerance
# of its first value and lasting at least minimum seconds.
proc wave::levels {times values tolerance minimum} {
    set found {}
    set start [lindex $times 0]
    set level [lindex $values 0]
    set last $start
    foreach time $times value $values {
        if {abs($value - $level) > $tolerance} {
            if {$last - $start >= $minimum} {
                lappend found [list $start $last $level]
            }
            set start $time
            set level $value
        }
        set last $time
    }
    if {$last - $start >= $minimum} {
        lappend found [list $start $last $level]
    }
    return $found
}

# Reads the "name value" lines that a deck's control section echoed into a file.
proc wave::events {path wanted} {
    if {![file readable $path]} {
        error "no events file $path"
    }
    set channel [open $path r]
    set result {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: cannot read '$line'"
        }
        dict set result [string tolower [lindex $line 0]] [lindex $line 1]
    }
    close $channel
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    return $result
}

# Prints one figure as signoff reads it.
proc wave::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
