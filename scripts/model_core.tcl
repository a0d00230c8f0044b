# Channel curves of jiaro_core for the model bench
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

# A sweep of about 200 ns costs about 2 CPU-minutes at tt.
namespace eval modelcore {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable channels {main half}

    # sweep: hold below the range while the rings start, ramp up past it, come back to the
    # centre and rest there until the buffer has settled
    variable hold 10e-9
    variable below 0.03
    variable above 0.04
    variable slope 2.7e6
    variable rest 40e-9
    variable tail 15e-9
    variable half 0.015

    # settled levels, the reference for the sweep
    variable settle 150e-9
    variable dwell 50e-9
    variable measured 20e-9
}

proc modelcore::sweep_input {low high centre} {
    variable hold
    variable slope
    variable rest
    set top [expr {$hold + ($high - $low) / $slope}]
    set back [expr {$top + ($high - $centre) / $slope}]
    return [list 0 $low $hold $low $top $high $back $centre [expr {$back + $rest}] $centre]
}

# settle seconds at the first level, then dwell seconds at each level
proc modelcore::staircase_input {levels} {
    variable settle
    variable dwell
    set points [list 0 [lindex $levels 0]]
    set t $settle
    foreach level $levels {
        if {[llength $points] > 2} {
            lappend points [expr {$t + 1e-9}] $level
        }
        set t [expr {$t + $dwell}]
        lappend points $t $level
    }
    return $points
}

proc modelcore::levels {low high} {
    set levels {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend levels [expr {$low + $k * ($high - $low) / 20.0}]
    }
    return $levels
}

proc modelcore::vectors {} {
    variable channels
    set names {time vin}
    foreach name $channels {
        lappend names vreg_$name
        for {set k 0} {$k < 15} {incr k} {
            lappend names ph_${name}$k
        }
    }
    return $names
}

proc modelcore::deck {path header netlist input} {
    variable root
    variable channels
    set lines [list "* model bench, jiaro_core channel curves" ".include \"$header\"" ".include \"$netlist\""]

    # The core's own schematic joins the listed cells until the netlist brings jiaro_core itself.
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+jiaro_core\s} $text]} {
        lappend lines ".include \"[file join $root circuits jiaro_core.sp]\""
    }
    lappend lines ".include \"[file join $root benches model_core.sp]\""

    set pairs {}
    foreach {t v} $input {
        lappend pairs [format "%.4e %.6f" $t $v]
    }
    lappend lines "vinput vin_drive 0 pwl([join $pairs { }])"

    # Both rings start from alternating levels, which leaves one travelling edge in each. The high
    # level is the first input level, so the held nodes draw little current in the operating
    # point and vreg overshoots less when they are let go.
    set high [lindex $input 1]
    set held {}
    foreach name $channels {
        for {set k 0} {$k < 15} {incr k} {
            lappend held "v(ph_${name}$k)=[expr {$k % 2 ? $high : 0}]"
        }
    }
    lappend lines ".ic [join $held { }]"

    # A 20 ps step moved the ring frequency by 0.6 %, so the step stays at 10 ps.
    set vectors [lmap name [lrange [modelcore::vectors] 1 end] {string cat "v($name)"}]
    lappend lines ".option reltol=1e-3" ".save [join $vectors { }]" ".control" \
        "tran 10p [format %.4e [lindex $input end-1]]" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join [file dirname [file normalize $path]] model_core.dat] [join $vectors { }]" "rusage" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs ngspice on the deck; its output goes to a log, never to the figures.
proc modelcore::simulate {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete [file join $folder model_core.dat]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{(?mi)^\s*error\M.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "$log gives no analysis time"
    }
    if {![file exists [file join $folder model_core.dat]]} {
        error "ngspice wrote no waveforms for $deck"
    }
    return $seconds
}

# Ring edges of one channel: {time phase direction}, sorted in time. Each phase is cut at half its
# own supply, so the cut follows vreg through the sweep.
proc modelcore::edges {times phases supply} {
    set found {}
    set index 0
    foreach values $phases {
        set centred [lmap value $values level $supply {expr {$value - 0.5 * $level}}]
        foreach direction {rise fall} {
            foreach t [wave::crossings $times $centred 0.0 $direction] {
                lappend found [list $t $index $direction]
            }
        }
        incr index
    }
    return [lsort -real -index 0 $found]
}

# One ring period from every edge to the edge 30 later: {start stop hertz mean_vreg}.
# A ring in its fundamental mode repeats the same phase and direction after 30 edges.
proc modelcore::periods {times edges supply from} {
    set count [llength $edges]
    set running [wave::cumulative $times $supply]
    set found {}
    for {set k 0} {$k + 30 < $count} {incr k} {
        lassign [lindex $edges $k] start phase direction
        lassign [lindex $edges [expr {$k + 30}]] stop otherPhase otherDirection
        if {$phase != $otherPhase || $direction ne $otherDirection} {
            error [format "ring edges out of order at %.3f ns: not one travelling edge" [expr {$start * 1e9}]]
        }
        if {$start < $from} {
            continue
        }
        set area [expr {[wave::cumulative_at $times $supply $running $stop] - [wave::cumulative_at $times $supply $running $start]}]
        lappend found [list $start $stop [expr {1.0 / ($stop - $start)}] [expr {$area / ($stop - $start)}]]
    }
    if {[llength $found] < 60} {
        error "[expr {[llength $found] / 30}] ring periods in the run, too few for a curve"
    }
    return $found
}

# Whole ring periods inside [start, stop]: {hertz mean_vreg mean_vin}.
proc modelcore::settled {times edges supply input start stop} {
    set edgeTimes [lmap edge $edges {lindex $edge 0}]
    set first [expr {[wave::index $edgeTimes $start] + 1}]
    set last [wave::index $edgeTimes $stop]
    set periods [expr {($last - $first) / 30}]
    if {$periods < 3} {
        error [format "%d ring periods between %.1f and %.1f ns" $periods [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    set from [lindex $edgeTimes $first]
    set to [lindex $edgeTimes [expr {$first + 30 * $periods}]]
    return [list [expr {$periods / ($to - $from)}] [wave::mean $times $supply $from $to] [wave::mean $times $input $from $to]]
}

# wave::polyfit with x divided by scale first, which keeps the normal equations of a fifth-order
# fit over +-0.1 V well conditioned; the coefficients returned are those of the unscaled x.
proc modelcore::polyfit {pairs order scale} {
    set scaled [wave::polyfit [lmap pair $pairs {list [expr {[lindex $pair 0] / $scale}] [lindex $pair 1]}] $order]
    set i 0
    return [lmap coefficient $scaled {expr {$coefficient / pow($scale, [incr i] - 1)}}]
}

# Value at centre of a quadratic fitted to the {x y} pairs within half of it. Both sides must
# hold points, so an end of the sweep is never extrapolated.
proc modelcore::local {pairs centre half} {
    set near {}
    set below 0
    set above 0
    foreach pair $pairs {
        set x [expr {[lindex $pair 0] - $centre}]
        if {abs($x) <= $half} {
            lappend near [list $x [lindex $pair 1]]
            if {$x < 0} {
                incr below
            } else {
                incr above
            }
        }
    }
    if {$below < 3 || $above < 3} {
        error [format "the sweep has %d periods below and %d above %.4f V" $below $above $centre]
    }
    return [lindex [modelcore::polyfit $near 2 $half] 0]
}

proc modelcore::channel_waves {data name} {
    set phases {}
    for {set k 0} {$k < 15} {incr k} {
        lappend phases [dict get $data ph_${name}$k]
    }
    return [list $phases [dict get $data vreg_$name]]
}

# Curves from the sweep: {channel {points offset}}.
# The ring follows its own supply within a period, so each period's frequency is taken against
# its mean vreg, and the ramp's lag in the buffer does not enter. The buffer adds its offset,
# vreg - vin, which is read at the centre once the rest has let the buffer settle.
proc modelcore::sweep_curves {dataPath levels centre} {
    variable channels
    variable hold
    variable tail
    variable half
    set data [wave::read $dataPath [modelcore::vectors]]
    set times [dict get $data time]
    set stop [lindex $times end]
    set result {}
    foreach name $channels {
        lassign [modelcore::channel_waves $data $name] phases supply
        set edges [modelcore::edges $times $phases $supply]
        set ring [lmap period [modelcore::periods $times $edges $supply $hold] {list [lindex $period 3] [lindex $period 2]}]
        lassign [modelcore::settled $times $edges $supply [dict get $data vin] [expr {$stop - $tail}] $stop] hertz vreg vin
        if {abs($vin - $centre) > 1e-4} {
            error [format "the sweep ends at %.4f V, not at the centre" $vin]
        }
        set offset [expr {$vreg - $vin}]
        set points [lmap level $levels {list $level [modelcore::local $ring [expr {$level + $offset}] $half]}]
        dict set result $name [dict create points $points offset $offset]
    }
    return $result
}

# Curves from settled levels, each read over the last measured seconds of its dwell.
proc modelcore::staircase_curves {dataPath levels centre} {
    variable channels
    variable settle
    variable dwell
    variable measured
    set data [wave::read $dataPath [modelcore::vectors]]
    set times [dict get $data time]
    set result {}
    foreach name $channels {
        lassign [modelcore::channel_waves $data $name] phases supply
        set edges [modelcore::edges $times $phases $supply]
        set end $settle
        set points {}
        foreach level $levels {
            set end [expr {$end + $dwell}]
            lassign [modelcore::settled $times $edges $supply [dict get $data vin] [expr {$end - $measured}] $end] hertz vreg vin
            lappend points [list $level $hertz]
            if {abs($level - $centre) < 1e-6} {
                dict set result $name offset [expr {$vreg - $vin}]
            }
        }
        if {![dict exists $result $name offset]} {
            error "no level at [format %.3f $centre] V"
        }
        dict set result $name points $points
    }
    return $result
}

# Figures of one curve, {volts hertz} at rising levels: fifth-order fit about centre, its worst
# residual in percent of span, and the span ratio.
proc modelcore::fit {points centre} {
    set pairs [lmap point $points {list [expr {[lindex $point 0] - $centre}] [lindex $point 1]}]
    set coefficients [modelcore::polyfit $pairs 5 0.1]
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    set worst 0.0
    foreach pair $pairs {
        lassign $pair x hertz
        set worst [expr {max($worst, abs($hertz - [wave::polyval $coefficients $x]))}]
    }
    return [dict create coefficients $coefficients residual_pct [expr {100.0 * $worst / ($high - $low)}] span [expr {$high / $low}]]
}

# Worst difference between two curves on the same levels after a gain and an offset, in percent
# of the first curve's span: least squares for a and b in first ~ a * second + b.
proc modelcore::shape {first second} {
    lassign [modelcore::polyfit [lmap x $second y $first {list $x $y}] 1 [lindex $second end]] b a
    set worst 0.0
    foreach x $second y $first {
        set worst [expr {max($worst, abs($y - $a * $x - $b))}]
    }
    return [expr {100.0 * $worst / ([lindex $first end] - [lindex $first 0])}]
}

# Prints the points of both channels and their figures. The coefficients are in MHz per V^k.
# The shape difference compares the fitted curves, which is what the model will use.
proc modelcore::report {curves centre} {
    variable channels
    set fitted {}
    foreach name $channels {
        set curve [dict get $curves $name]
        set fit [modelcore::fit [dict get $curve points] $centre]
        set coefficients [dict get $fit coefficients]
        set values {}
        foreach point [dict get $curve points] {
            lassign $point volts hertz
            set model [wave::polyval $coefficients [expr {$volts - $centre}]]
            lappend values $model
            puts [format "point %s %.3f V %.4f MHz, fit %.4f MHz" $name $volts [expr {$hertz / 1e6}] [expr {$model / 1e6}]]
        }
        dict set fitted $name $values
        set k 0
        foreach coefficient $coefficients {
            wave::figure ${name}_c$k [expr {$coefficient / 1e6}]
            incr k
        }
        wave::figure ${name}_fit_pct [dict get $fit residual_pct]
        wave::figure ${name}_span [dict get $fit span]
        wave::figure ${name}_offset_mv [expr {1e3 * [dict get $curve offset]}]
    }
    wave::figure shape_pct [modelcore::shape [dict get $fitted main] [dict get $fitted half]]
}

proc modelcore::main {input} {
    global env
    set folder $env(SIGNOFF_DIR)
    set centre $env(SIGNOFF_VCM)
    set levels [modelcore::levels $env(SIGNOFF_VIN_MIN) $env(SIGNOFF_VIN_MAX)]
    set deck [file join $folder model_core.sp]
    switch -- $input {
        sweep {
            variable below
            variable above
            set stimulus [modelcore::sweep_input [expr {$env(SIGNOFF_VIN_MIN) - $below}] [expr {$env(SIGNOFF_VIN_MAX) + $above}] $centre]
        }
        staircase {
            set stimulus [modelcore::staircase_input $levels]
        }
        default {
            error "the input is sweep or staircase, not '$input'"
        }
    }
    modelcore::deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stimulus
    set seconds [modelcore::simulate $deck]
    puts [format "ngspice analysis %.1f s for %.0f ns" $seconds [expr {[lindex $stimulus end-1] * 1e9}]]
    modelcore::report [modelcore::${input}_curves [file join $folder model_core.dat] $levels $centre] $centre
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelcore::main [lindex $argv 0]} message]} {
        puts stderr "model_core: $message"
        exit 1
    }
}
