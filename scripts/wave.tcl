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
            # string is double takes nan and inf, which ngspice writes for a diverged node
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e300} {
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

# Least-squares polynomial of the given order through {x y} points: coefficients from x^0 up.
proc wave::polyfit {points order} {
    set size [expr {$order + 1}]
    if {[llength $points] < $size} {
        error "[llength $points] points cannot fix a polynomial of order $order"
    }
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach point $points {
        lassign $point x y
        set powers {}
        set power 1.0
        for {set i 0} {$i < $size} {incr i} {
            lappend powers $power
            set power [expr {$power * $x}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + $y * [lindex $powers $i]}]
            for {set j 0} {$j < $size} {incr j} {
                lset gram $i $j [expr {[lindex $gram $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    return [wave::solve $gram $right]
}

proc wave::polyval {coefficients x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# Least-squares tone at frequency f on evenly weighted samples, with a constant beside it:
# {re im constant}, the tone as wave::tone gives it. A window shorter than a period serves while v
# carries no drift.
proc wave::fit_tone {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set gram [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    foreach time $times value $values {
        set basis [list 1.0 [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + $value * [lindex $basis $i]}]
            for {set j 0} {$j < 3} {incr j} {
                lset gram $i $j [expr {[lindex $gram $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    set solution [wave::solve $gram $right]
    return [list [lindex $solution 1] [expr {-[lindex $solution 2]}] [lindex $solution 0]]
}

# v(t) averaged over first seconds and that average over second seconds, at each time of grid.
# Two boxcars, one a clock period and one a ring period long, take out the ripple of both.
proc wave::double_average {times values first second grid} {
    set once [wave::cumulative $times $values]
    set twice [wave::cumulative $times $once]
    set result {}
    foreach t $grid {
        set sum 0.0
        foreach {offset sign} [list [expr {($first + $second) / 2}] 1 [expr {($second - $first) / 2}] -1 \
                                   [expr {($first - $second) / 2}] -1 [expr {-($first + $second) / 2}] 1] {
            set at [expr {$t + $offset}]
            if {$at < [lindex $times 0] || $at > [lindex $times end]} {
                error "the average at $t s reaches outside the waveform"
            }
            set sum [expr {$sum + $sign * [wave::cumulative_at $times $once $twice $at]}]
        }
        lappend result [expr {$sum / ($first * $second)}]
    }
    return $result
}

# Evenly spaced times from start to stop, both included.
proc wave::grid {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$start + $k * ($stop - $start) / $count}]
    }
    return $result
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
