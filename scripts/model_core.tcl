# Model bench: the channel model's parameters from jiaro_core, then the model with the engine
package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] cpu_self.tcl]

namespace eval modelcore {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable channels {main half}
    variable clockPeriod [expr {1.0 / 320e6}]

    # sweep: hold below the range while the rings start, ramp up past it, then come down to the
    # centre and rest there until the buffer has settled
    variable hold 10e-9
    variable below 0.025
    variable above 0.03
    variable slope 2.7e6
    variable rest 40e-9

    # The curve is fitted on vreg from 10 mV below the range to 10 mV above it.
    variable margin 0.01

    # Settled levels at the nominal sample, for the model's agreement: the rest at the centre,
    # and one level either side of it at 0.35 of the range. Each is read over whole clock
    # periods that end a nanosecond before the input moves on. The staircase input adds all 21
    # levels of the range as the sweep's reference.
    variable sides {0.35 -0.35}
    variable dwell 30e-9
    variable clocks 4
    variable guard 1e-9

    # noise band
    variable bandLow 1e3
    variable bandHigh 2.5e6

    # The tone input adds one period of a full-scale 2.5 MHz tone after the sweep, 20 ns after it
    # starts, for the memory of the buffer and the ring against the model (outside CI).
    variable memoryFrequency 2.5e6
    variable memorySettle 20e-9

    # Tone of the model run: bin 1637 of 2^16 words at 20 MS/s (499.57 kHz) keeps the fifth
    # harmonic (bin 8185) inside the 2.5 MHz band, which bin 1639 would put just outside.
    variable toneBin 1637
    variable toneDbfs -3.0
}

# Input of the core transient as {pwl windows}: windows holds the sweep's ramp, the offset's rest
# and each settled level as {kind start stop level}. Without levels the sweep comes back down to
# the centre and rests there. With levels it comes down through them and the centre at the
# sweep's slope, resting longest at the centre. A downward step of 70 mV took over 40 ns to
# settle within 0.1 mV, while the lag of the ramp settles in about 25 ns.
proc modelcore::sweep_input {low high centre {levels {}}} {
    variable hold
    variable slope
    variable rest
    variable dwell
    variable clocks
    variable clockPeriod
    variable guard
    set measured [expr {$clocks * $clockPeriod}]
    set t [expr {$hold + ($high - $low) / $slope}]
    set points [list 0 $low $hold $low $t $high]
    set windows [list [list ramp $hold $t $low]]
    if {$levels eq ""} {
        set t [expr {$t + ($high - $centre) / $slope}]
        lappend points $t $centre
        set t [expr {$t + $rest}]
        lappend points $t $centre
        lappend windows [list offset [expr {$t - $guard - $measured}] [expr {$t - $guard}] $centre]
        return [list $points $windows]
    }

    set visited [lsort -real -decreasing -unique [concat $levels [list $centre]]]
    if {[lindex $visited 0] >= $high || [lindex $visited end] <= $low} {
        error "the settled levels must lie inside the sweep"
    }
    set previous $high
    foreach level $visited {
        set t [expr {$t + ($previous - $level) / $slope}]
        set previous $level
        lappend points $t $level
        set t [expr {$t + ($level == $centre ? $rest : $dwell)}]
        lappend points $t $level
        set window [list [expr {$t - $guard - $measured}] [expr {$t - $guard}] $level]
        lappend windows [list level {*}$window]
        if {$level == $centre} {
            lappend windows [list offset {*}$window]
        }
    }
    return [list $points $windows]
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
    set names {time vin i(vcore_sense)}
    foreach name $channels {
        lappend names vreg_$name
        for {set k 0} {$k < 15} {incr k} {
            lappend names ph_${name}$k
        }
    }
    return $names
}

# Text of a netlist, for the subcircuits that it defines.
proc modelcore::defines {netlist name} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text]
}

proc modelcore::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc modelcore::core_deck {path header netlist input {tone {}}} {
    variable root
    variable channels
    set lines [list "* model bench, jiaro_core channel curves" ".include \"$header\"" ".include \"$netlist\""]

    # The core's own schematic joins the listed cells until the netlist brings jiaro_core itself.
    if {![modelcore::defines $netlist jiaro_core]} {
        lappend lines ".include \"[file join $root circuits jiaro_core.sp]\""
    }
    lappend lines ".include \"[file join $root benches model_core.sp]\""

    set pairs {}
    foreach {t v} $input {
        lappend pairs [format "%.4e %.6f" $t $v]
    }
    set stop [lindex $input end-1]
    if {$tone eq ""} {
        lappend lines "vinput vin_drive 0 pwl([join $pairs { }])"
    } else {
        lassign $tone start amplitude frequency stop
        lappend lines "vinput vin_sweep 0 pwl([join $pairs { }])" \
            [format "vtone vin_drive vin_sweep sin(0 %.6f %.6e %.6e)" $amplitude $frequency $start]
    }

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
    set vectors [lmap name [lrange [modelcore::vectors] 1 end] {expr {[string match i(*) $name] ? $name : "v($name)"}}]
    lappend lines ".option reltol=1e-3" ".save [join $vectors { }]" ".control" \
        "tran 10p [format %.4e $stop]" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join [file dirname [file normalize $path]] model_core.dat] [join $vectors { }]" "rusage time" ".endc" ".end"
    modelcore::write $path $lines
}

# Runs ngspice on a deck and returns its analysis seconds; its output goes to a log, never to
# the figures. Each file in outputs must have been written.
proc modelcore::simulate {deck outputs} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{(?mi)^\s*error\M.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}
                     {(?m)^.*no such command.*$} {(?m)^.*[Uu]nable to find definition.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    set seconds 0.0
    set found 0
    foreach {line value} [regexp -all -inline -line {^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$} $text] {
        set seconds [expr {$seconds + $value}]
        incr found
    }
    if {!$found} {
        error "$log gives no analysis time"
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "ngspice wrote no $output for $deck"
        }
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

# Ring phase in steps against time, {edge_times steps}, one step an edge. A ring in its
# fundamental mode repeats the same phase and direction after 30 edges, and at least two periods
# must have run.
proc modelcore::phase {edges} {
    set count [llength $edges]
    for {set k 0} {$k + 30 < $count} {incr k} {
        lassign [lindex $edges $k] start phase direction
        lassign [lindex $edges [expr {$k + 30}]] stop otherPhase otherDirection
        if {$phase != $otherPhase || $direction ne $otherDirection} {
            error [format "ring edges out of order at %.3f ns: not one travelling edge" [expr {$start * 1e9}]]
        }
    }
    if {$count < 60} {
        error "[expr {$count / 30}] ring periods in the run, too few for a curve"
    }
    set times {}
    set steps {}
    set k 0
    foreach edge $edges {
        lappend times [lindex $edge 0]
        lappend steps $k
        incr k
    }
    return [list $times $steps]
}

# A running pair of integrals, which modelcore::smoothed turns into double averages
proc modelcore::integrals {times values} {
    set once [wave::cumulative $times $values]
    return [list $times $once [wave::cumulative $times $once]]
}

# Average at t over first seconds, then that average over second seconds, from the second
# integral. With once the waveform's own integral, the result is the doubly averaged rate.
proc modelcore::smoothed {integrals t first second} {
    lassign $integrals times once twice
    set sum 0.0
    foreach {offset sign} [list [expr {($first + $second) / 2}] 1 [expr {($second - $first) / 2}] -1 \
                               [expr {($first - $second) / 2}] -1 [expr {-($first + $second) / 2}] 1] {
        set at [expr {$t + $offset}]
        if {$at < [lindex $times 0] || $at > [lindex $times end]} {
            error [format "the average at %.3f ns reaches outside the record" [expr {$t * 1e9}]]
        }
        set sum [expr {$sum + $sign * [wave::cumulative_at $times $once $twice $at]}]
    }
    return [expr {$sum / ($first * $second)}]
}

# Local ring period at t from the edges 15 either side.
proc modelcore::ring_period {phase t} {
    set times [lindex $phase 0]
    set k [wave::index $times $t]
    set first [expr {max(0, $k - 15)}]
    set last [expr {min([llength $times] - 1, $first + 30)}]
    set first [expr {$last - 30}]
    if {$first < 0} {
        error [format "no whole ring period around %.3f ns" [expr {$t * 1e9}]]
    }
    return [expr {[lindex $times $last] - [lindex $times $first]}]
}

# Ring frequency and vreg along the ramp: {vreg hertz current m2 m4} every quarter nanosecond,
# each averaged over one clock period and then one ring period. The clock's kickback and the
# ring's own ripple both leave with those two averages, and the ramp's lag in the buffer does not
# enter because each frequency is paired with the vreg it ran on. m2 and m4 are the second and
# fourth moments of vreg about its mean under the two averages, for modelcore::fit.
proc modelcore::ramp_points {phase supply current start stop} {
    variable clockPeriod
    lassign $phase edgeTimes steps
    set rate [list $edgeTimes $steps [wave::cumulative $edgeTimes $steps]]
    set grid [wave::grid $start $stop 0.25e-9]
    set rows {}
    foreach t $grid {
        set period [modelcore::ring_period $phase $t]
        lappend rows [list [modelcore::smoothed $supply $t $clockPeriod $period] \
                          [expr {[modelcore::smoothed $rate $t $clockPeriod $period] / 30.0}] \
                          [modelcore::smoothed $current $t $clockPeriod $period] $period]
    }

    # Each boxcar spreads vreg uniformly over its length times the ramp's local slope.
    set points {}
    set last [expr {[llength $rows] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set before [expr {max(0, $k - 1)}]
        set after [expr {min($last, $k + 1)}]
        set slope [expr {([lindex $rows $after 0] - [lindex $rows $before 0]) / ([lindex $grid $after] - [lindex $grid $before])}]
        lassign [lindex $rows $k] vreg hertz drawn period
        set a [expr {pow($slope * $clockPeriod, 2)}]
        set b [expr {pow($slope * $period, 2)}]
        lappend points [list $vreg $hertz $drawn [expr {($a + $b) / 12.0}] [expr {($a * $a + $b * $b) / 80.0 + $a * $b / 24.0}]]
    }
    return $points
}

# Ring frequency over a settled window of whole clock periods, from the phase advance.
proc modelcore::window_rate {phase start stop} {
    lassign $phase times steps
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error [format "no ring edges around %.1f to %.1f ns" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    set advance [expr {[wave::at $times $steps $stop] - [wave::at $times $steps $start]}]
    return [expr {$advance / 30.0 / ($stop - $start)}]
}

# wave::polyfit with x divided by scale first, which keeps the normal equations of a fifth-order
# fit over +-0.1 V well conditioned; the coefficients returned are those of the unscaled x.
proc modelcore::polyfit {pairs order scale} {
    set scaled [wave::polyfit [lmap pair $pairs {list [expr {[lindex $pair 0] / $scale}] [lindex $pair 1]}] $order]
    set i 0
    return [lmap coefficient $scaled {expr {$coefficient / pow($scale, [incr i] - 1)}}]
}

proc modelcore::channel_waves {data name} {
    set phases {}
    for {set k 0} {$k < 15} {incr k} {
        lappend phases [dict get $data ph_${name}$k]
    }
    return [list $phases [dict get $data vreg_$name]]
}

# Everything the transistor run gives each channel, from the waveforms: a dict per channel with
# ramp {vreg hertz core_current}, offset (vreg - vin at the centre) and levels {vin hertz}.
proc modelcore::read_core {dataPath windows centre} {
    variable channels
    set data [wave::read $dataPath [modelcore::vectors]]
    set times [dict get $data time]
    set input [dict get $data vin]
    set current [modelcore::integrals $times [dict get $data i(vcore_sense)]]
    set result {}
    foreach name $channels {
        lassign [modelcore::channel_waves $data $name] phases supply
        set phase [modelcore::phase [modelcore::edges $times $phases $supply]]
        set curve [dict create ramp {} levels {}]
        foreach window $windows {
            lassign $window kind start stop level
            switch -- $kind {
                ramp {
                    dict set curve ramp [modelcore::ramp_points $phase [modelcore::integrals $times $supply] $current $start $stop]
                }
                offset {
                    set vin [wave::mean $times $input $start $stop]
                    if {abs($vin - $centre) > 1e-4} {
                        error [format "the input rests at %.4f V, not at the centre" $vin]
                    }
                    dict set curve offset [expr {[wave::mean $times $supply $start $stop] - $vin}]
                }
                tone {
                    dict set curve tone [list $times $supply $input $phase $start $stop]
                }
                level {
                    set vin [wave::mean $times $input $start $stop]
                    if {abs($vin - $level) > 1e-4} {
                        error [format "the input reads %.4f V over the level at %.4f V" $vin $level]
                    }
                    dict lappend curve levels [list $level [modelcore::window_rate $phase $start $stop]]
                }
            }
        }
        if {![dict exists $curve offset]} {
            error "the input never rests at the centre"
        }
        dict set result $name $curve
    }
    return $result
}

# Fifth-order f(vreg) about centre, fitted on the ramp from margin below the range to margin
# above it: {coefficients rms_pct worst_pct span}. The residuals are in percent of the span of
# the input range, and span is the ratio f(high)/f(low), both with the buffer's offset.
# Each ramp point is the curve averaged over the spread of vreg under its two boxcars, which
# reads high by f2 m2 / 2 + f4 m4 / 24 with f2 and f4 the curve's second and fourth derivatives
# (0.03 % of span where the curve bends most). The fit takes that out with its own derivatives
# and fits again.
proc modelcore::fit {ramp centre low high offset} {
    variable margin
    set points {}
    foreach point $ramp {
        lassign $point vreg hertz current m2 m4
        if {$vreg >= $low - $margin && $vreg <= $high + $margin} {
            lappend points [list [expr {$vreg - $centre}] $hertz $m2 $m4]
        }
    }
    if {[llength $points] < 40} {
        error "the ramp holds [llength $points] points inside the range"
    }
    set first [lindex [lsort -real -index 0 $points] 0 0]
    set last [lindex [lsort -real -index 0 $points] end 0]
    if {$first > $low - $centre || $last < $high - $centre} {
        error [format "the ramp covers only %.4f to %.4f V of vreg" [expr {$first + $centre}] [expr {$last + $centre}]]
    }
    set pairs [lmap point $points {lrange $point 0 1}]
    set coefficients [modelcore::polyfit $pairs 5 0.1]
    for {set pass 0} {$pass < 2} {incr pass} {
        set pairs {}
        foreach point $points {
            lassign $point x hertz m2 m4
            set second 0.0
            set fourth 0.0
            set k 0
            foreach coefficient $coefficients {
                if {$k >= 2} {
                    set second [expr {$second + $k * ($k - 1) * $coefficient * pow($x, $k - 2)}]
                }
                if {$k >= 4} {
                    set fourth [expr {$fourth + $k * ($k - 1) * ($k - 2) * ($k - 3) * $coefficient * pow($x, $k - 4)}]
                }
                incr k
            }
            lappend pairs [list $x [expr {$hertz - $second * $m2 / 2.0 - $fourth * $m4 / 24.0}]]
        }
        set coefficients [modelcore::polyfit $pairs 5 0.1]
    }

    set bottom [wave::polyval $coefficients [expr {$low + $offset - $centre}]]
    set top [wave::polyval $coefficients [expr {$high + $offset - $centre}]]
    set sum 0.0
    set worst 0.0
    foreach pair $pairs {
        lassign $pair x hertz
        set residual [expr {$hertz - [wave::polyval $coefficients $x]}]
        set sum [expr {$sum + $residual * $residual}]
        set worst [expr {max($worst, abs($residual))}]
    }
    set scale [expr {100.0 / ($top - $bottom)}]
    return [dict create coefficients $coefficients rms_pct [expr {$scale * sqrt($sum / [llength $pairs])}] \
                worst_pct [expr {$scale * $worst}] span [expr {$top / $bottom}]]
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

# Core current against vreg on the ramp, as {value slope} at the centre from a quadratic.
proc modelcore::core_current {ramp centre low high} {
    set pairs {}
    foreach point $ramp {
        lassign $point vreg hertz current
        if {$vreg >= $low && $vreg <= $high} {
            lappend pairs [list [expr {$vreg - $centre}] $current]
        }
    }
    lassign [modelcore::polyfit $pairs 2 0.1] value slope
    return [list $value $slope]
}

# Buffer, divider and ring-stage decks. load is {ring_current ring_slope ring_capacitance} of one
# ring at the centre, core is the core's whole current there.
proc modelcore::buffer_deck {path header netlist load core} {
    variable root
    variable bandLow
    variable bandHigh
    set lines [list "* model bench, buffers and divider" ".include \"$header\"" ".include \"$netlist\""]
    if {![modelcore::defines $netlist jiaro_buffer]} {
        lappend lines ".include \"[file join $root circuits jiaro_buffer.sp]\""
    }
    lassign $load current slope capacitance
    lappend lines [format ".param ring_current=%.6e ring_slope=%.6e ring_capacitance=%.6e" $current $slope $capacitance] \
        ".include \"[file join $root benches model_buffer.sp]\"" \
        [format ".csparam core_current=%.6e ring_slope=%.6e vcm={vcm} vin_min={vin_min} vin_max={vin_max}" $core $slope]
    set folder [file dirname [file normalize $path]]
    set events [file join $folder model_buffer.events]
    # The sweep reaches past the band, whose edge need not fall on a point of the sweep.
    set band [format "%g %g" $bandLow [expr {2 * $bandHigh}]]
    lappend lines ".control" \
        "* The buffers' own current is what the supply gives beyond the load. The ring then" \
        "* carries the rest of half the core's current, and the loads are set to that." \
        "op" \
        "let pass_main = @iload_main\[dc\] + ring_slope * v(vreg_main)" \
        "let pass_half = @iload_half\[dc\] + ring_slope * v(vreg_half)" \
        "let quiescent_main = -i(vsupply_main) - pass_main" \
        "let quiescent_half = -i(vsupply_half) - pass_half" \
        "let load_main = core_current / 2 - quiescent_main - ring_slope * vcm" \
        "let load_half = core_current / 2 - quiescent_half - ring_slope * vcm" \
        "alter @iload_main\[dc\] = \$&load_main" \
        "alter @iload_half\[dc\] = \$&load_half" \
        "print quiescent_main > $events" \
        "print quiescent_half >> $events" \
        "alter @vinput\[dc\] = \$&vin_min" \
        "op" \
        "let half_low = v(vhalf)" \
        "let current_low = -i(vinput)" \
        "let main_low = v(vreg_main)" \
        "let input_low = v(vin)" \
        "let buffer_low = v(vreg_half)" \
        "print half_low current_low main_low buffer_low input_low >> $events" \
        "alter @vinput\[dc\] = \$&vin_max" \
        "op" \
        "let half_high = v(vhalf)" \
        "let current_high = -i(vinput)" \
        "let main_high = v(vreg_main)" \
        "let input_high = v(vin)" \
        "let buffer_high = v(vreg_half)" \
        "print half_high current_high main_high buffer_high input_high >> $events" \
        "alter @vinput\[dc\] = \$&vcm" \
        "op" \
        "let vreg_main = v(vreg_main)" \
        "let vreg_half = v(vreg_half)" \
        "print vreg_main vreg_half >> $events" \
        "ac dec 50 10k 3g" \
        "let main_re = real(v(vreg_main) / v(vin))" \
        "let main_im = imag(v(vreg_main) / v(vin))" \
        "let half_re = real(v(vreg_half) / v(vhalf))" \
        "let half_im = imag(v(vreg_half) / v(vhalf))" \
        "let divider_re = real(v(vhalf) / v(vin))" \
        "let divider_im = imag(v(vhalf) / v(vin))" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $folder model_buffer_ac.dat] main_re main_im half_re half_im divider_re divider_im" \
        "* Each noise analysis leaves its spectrum in the plot before its totals." \
        "noise v(vreg_main) vinput dec 50 $band" "setplot previous" \
        "wrdata [file join $folder model_noise_main.dat] inoise_spectrum onoise_spectrum" \
        "noise v(vreg_half) vinput dec 50 $band" "setplot previous" \
        "wrdata [file join $folder model_noise_half.dat] inoise_spectrum onoise_spectrum" \
        "noise v(vhalf) vinput dec 50 $band" "setplot previous" \
        "wrdata [file join $folder model_noise_divider.dat] inoise_spectrum onoise_spectrum" \
        "rusage time" ".endc" ".end"
    modelcore::write $path $lines
}

# One stage of the ring as drawn in its schematic: the instance parameters of its two devices.
proc modelcore::stage_devices {} {
    variable root
    set channel [open [file join $root circuits jiaro_ring.sp] r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach name {xmp0 xmn0} {
        if {![regexp -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(.*)$" $text -> rest]} {
            error "the ring schematic has no device $name"
        }
        lappend devices [string trim $rest]
    }
    return $devices
}

proc modelcore::stage_deck {path header ringHertz} {
    variable root
    lassign [modelcore::stage_devices] pmos nmos
    set folder [file dirname [file normalize $path]]
    set events [file join $folder model_stage.events]
    set lines [list "* model bench, one ring stage at its trip point" ".include \"$header\"" \
                   ".include \"[file join $root benches model_stage.sp]\"" \
                   "xstage_p output gate vreg vreg $pmos" "xstage_n output gate 0 0 $nmos" \
                   "xtrip_p trip trip vreg vreg $pmos" "xtrip_n trip trip 0 0 $nmos" \
                   ".control" "op" "let trip_level = v(trip)" "let trip_current = -i(vsupply)" \
                   "print trip_level trip_current > $events" \
                   "* With mismatch the copy trips a few millivolts away, so one secant step on the" \
                   "* held current takes the stage to its own trip point." \
                   "set first = \"\$&trip_level\"" \
                   "alter @vgate\[dc\] = \$first" "alter @vhold\[dc\] = \$first" "op" \
                   "set held = \"\$&i(vsense)\"" "let second = \$first + 1e-3" \
                   "alter @vgate\[dc\] = \$&second" "alter @vhold\[dc\] = \$&second" "op" \
                   "let level = \$first - \$held * 1e-3 / (i(vsense) - \$held)" \
                   "alter @vgate\[dc\] = \$&level" "alter @vhold\[dc\] = \$&level" "op" \
                   "let held_current = i(vsense)" "print held_current >> $events" \
                   [format "noise v(sense) vgate dec 20 %g %g" [expr {$ringHertz / 10.0}] [expr {$ringHertz * 10.0}]] \
                   "setplot previous" "set wr_singlescale" "set wr_vecnames" \
                   "wrdata [file join $folder model_stage_noise.dat] onoise_spectrum" "rusage time" ".endc" ".end"]
    modelcore::write $path $lines
}

# Values that ngspice's print wrote, one "name = value" line each.
proc modelcore::printed {path wanted} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set result {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $channel
            error "$path: cannot read '$line'"
        }
        dict set result $name $value
    }
    close $channel
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    return $result
}

# Integral of a one-sided density over [low, high], each interval taken as a power law between
# its ends, which is exact for white and for flicker noise. density holds {hertz value} pairs
# of an amplitude density (V/sqrt(Hz)); the result is in V rms.
proc modelcore::band_rms {density low high} {
    set sum 0.0
    set covered 0.0
    set previous ""
    foreach point $density {
        lassign $point f value
        if {$value < 0 || $f <= 0} {
            error "a noise density of $value at $f Hz"
        }
        if {$previous ne ""} {
            lassign $previous f0 value0
            set a [expr {max($f0, $low)}]
            set b [expr {min($f, $high)}]
            if {$b > $a} {
                set p0 [expr {$value0 * $value0}]
                set p1 [expr {$value * $value}]
                if {$p0 <= 0 || $p1 <= 0} {
                    set slope 0.0
                    set p0 [expr {0.5 * ($p0 + $p1)}]
                } else {
                    set slope [expr {log($p1 / $p0) / log($f / $f0)}]
                }
                # density^2 = p0 (f / f0)^slope
                if {abs($slope + 1.0) < 1e-9} {
                    set part [expr {$p0 * $f0 * log($b / $a)}]
                } else {
                    set part [expr {$p0 * $f0 / ($slope + 1.0) * (pow($b / $f0, $slope + 1.0) - pow($a / $f0, $slope + 1.0))}]
                }
                set sum [expr {$sum + $part}]
                set covered [expr {$covered + $b - $a}]
            }
        }
        set previous $point
    }
    if {$covered < 0.999 * ($high - $low)} {
        error [format "the noise spectrum covers %.4g of the %.4g Hz band" $covered [expr {$high - $low}]]
    }
    return [expr {sqrt($sum)}]
}

# Frequency where a first-order-like response has fallen 3 dB below its low-frequency gain.
# data holds {hertz re im}; the first point gives the reference.
proc modelcore::corner_frequency {data} {
    lassign [lindex $data 0] f re im
    set reference [expr {hypot($re, $im)}]
    set previous ""
    foreach point $data {
        lassign $point f re im
        set ratio [expr {hypot($re, $im) / $reference}]
        if {$ratio < sqrt(0.5)} {
            if {$previous eq ""} {
                error "the response starts below its own reference"
            }
            lassign $previous f0 ratio0
            set fraction [expr {(sqrt(0.5) - $ratio0) / ($ratio - $ratio0)}]
            return [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
        }
        set previous [list $f $ratio]
    }
    error "the response never falls 3 dB"
}

# First-order pole with the response's own delay at frequency f, from its phase there.
proc modelcore::delay_pole {data frequency} {
    set phase ""
    set previous ""
    foreach point $data {
        lassign $point f re im
        if {$f >= $frequency && $previous ne ""} {
            lassign $previous f0 re0 im0
            set angle0 [expr {atan2($im0, $re0)}]
            set angle1 [expr {atan2($im, $re)}]
            set angle [expr {$angle0 + ($angle1 - $angle0) * (log($frequency) - log($f0)) / (log($f) - log($f0))}]
            if {$angle >= 0} {
                error [format "the response leads by %.3g degrees at %g Hz" [expr {$angle * 180 / acos(-1)}] $frequency]
            }
            return [expr {$frequency / tan(-$angle)}]
        }
        set previous $point
    }
    error "the response does not reach $frequency Hz"
}

proc modelcore::pairs {data columns} {
    set times [dict get $data [lindex $columns 0]]
    set result {}
    set lists [lmap column $columns {dict get $data $column}]
    for {set k 0} {$k < [llength $times]} {incr k} {
        lappend result [lmap list $lists {lindex $list $k}]
    }
    return $result
}

# Buffers and divider: {name value} of what the model takes, from the buffer deck's output.
proc modelcore::read_buffers {folder temperature} {
    variable bandLow
    variable bandHigh
    set events [modelcore::printed [file join $folder model_buffer.events] \
                    {quiescent_main quiescent_half half_low half_high current_low current_high main_low main_high
                     buffer_low buffer_high input_low input_high vreg_main vreg_half}]
    set ac [wave::read [file join $folder model_buffer_ac.dat] {frequency main_re main_im half_re half_im divider_re divider_im}]
    set result {}
    dict set result main_bandwidth [modelcore::corner_frequency [modelcore::pairs $ac {frequency main_re main_im}]]
    dict set result half_bandwidth [modelcore::corner_frequency [modelcore::pairs $ac {frequency half_re half_im}]]
    dict set result half_pole [modelcore::delay_pole [modelcore::pairs $ac {frequency divider_re divider_im}] 1e6]

    set low [dict get $events half_low]
    set high [dict get $events half_high]
    set swing [expr {$::env(SIGNOFF_VIN_MAX) - $::env(SIGNOFF_VIN_MIN)}]
    dict set result half_ratio [expr {($high - $low) / $swing}]

    # DC gain of each buffer from its own input to vreg, which the loop's finite gain sets below
    # one. The main buffer's input is read at the pin, behind the drop that the divider's current
    # makes in the 50 ohm source.
    dict set result main_gain [expr {([dict get $events main_high] - [dict get $events main_low]) / ([dict get $events input_high] - [dict get $events input_low])}]
    dict set result half_gain [expr {([dict get $events buffer_high] - [dict get $events buffer_low]) / ($high - $low)}]

    foreach name {main half divider} {
        set data [wave::read [file join $folder model_noise_$name.dat] {frequency inoise_spectrum onoise_spectrum}]
        set input [modelcore::band_rms [modelcore::pairs $data {frequency inoise_spectrum}] $bandLow $bandHigh]
        set output [modelcore::band_rms [modelcore::pairs $data {frequency onoise_spectrum}] $bandLow $bandHigh]
        dict set result ${name}_input_noise $input
        dict set result ${name}_output_noise $output
    }

    # The divider's Thevenin resistance from its current at both ends of the range, with the
    # 50 ohm sources; the two arms in parallel must give their thermal noise.
    set total [expr {$swing / ([dict get $events current_high] - [dict get $events current_low])}]
    set ratio [dict get $result half_ratio]
    set thevenin [expr {$ratio * (1.0 - $ratio) * $total}]
    set expected [expr {sqrt(4.0 * 1.380649e-23 * ($temperature + 273.15) * $thevenin * ($bandHigh - $bandLow))}]
    set measured [dict get $result divider_output_noise]
    if {abs($measured / $expected - 1.0) > 0.2} {
        error [format "the divider gives %.3g V rms of noise where its %.0f ohm make %.3g V: its resistors are not noisy as drawn" \
                   $measured $thevenin $expected]
    }
    dict set result divider_resistance $thevenin
    dict set result quiescent_main [dict get $events quiescent_main]
    dict set result quiescent_half [dict get $events quiescent_half]
    return $result
}

# Ring phase noise from one stage: the stage's short-circuit noise current S (A^2/Hz) at the
# ring frequency, taken as white. A transition of delay t with switching current I moves by
# S t / (2 I^2) in variance, 30 transitions make a period, so a period of T jitters by
# S T / (2 I^2) and the phase diffuses by f^2 S / (2 I^2) ring periods squared per second. The
# switching current is the ring's mean current, which charges one node at a time.
proc modelcore::read_stage {folder ringHertz ringCurrent} {
    set events [modelcore::printed [file join $folder model_stage.events] {trip_level trip_current held_current}]
    if {abs([dict get $events held_current]) > 0.01 * abs([dict get $events trip_current])} {
        error "the held stage is not at its trip point"
    }
    set data [wave::read [file join $folder model_stage_noise.dat] {frequency onoise_spectrum}]
    set density [wave::at [dict get $data frequency] [dict get $data onoise_spectrum] $ringHertz]
    set spectral [expr {$density * $density}]
    set variance [expr {$spectral / (2.0 * $ringCurrent * $ringCurrent * $ringHertz)}]
    return [dict create trip_level [dict get $events trip_level] noise_current $density \
                jitter [expr {sqrt($variance)}] diffusion [expr {$ringHertz * $ringHertz * $spectral / (2.0 * $ringCurrent * $ringCurrent)}]]
}

# Harmonics 1 to 5 of the ring frequency over one period of the input tone, measured and as two
# predictions: the fitted curve at the measured vreg, which shows the ring's own memory, and the
# whole channel model from the input, which adds the buffer's. Both predictions pass through the
# same two boxcars as the measurement. Returns {measured static model}, each five {re im}.
proc modelcore::memory {tone coefficients centre offset gain bandwidth amplitude frequency delay} {
    variable clockPeriod
    lassign $tone times supply input phase start stop
    lassign $phase edgeTimes steps
    set rate [list $edgeTimes $steps [wave::cumulative $edgeTimes $steps]]
    set static [modelcore::integrals $times [lmap v $supply {wave::polyval $coefficients [expr {$v - $centre}]}]]
    set omega [expr {2 * acos(-1) * $frequency}]
    set magnitude [expr {$gain * $amplitude / hypot(1.0, $frequency / $bandwidth)}]
    set lag [expr {atan($frequency / $bandwidth)}]
    set model [modelcore::integrals $times [lmap t $times {
        wave::polyval $coefficients [expr {$offset + ($t < $delay ? 0.0 : $magnitude * sin($omega * ($t - $delay) - $lag))}]
    }]]

    set count [expr {int(round(($stop - $start) / 0.25e-9))}]
    set sums [lrepeat 3 [lrepeat 5 {0.0 0.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $i * ($stop - $start) / $count}]
        set period [modelcore::ring_period $phase $t]
        set values [list [expr {[modelcore::smoothed $rate $t $clockPeriod $period] / 30.0}] \
                        [modelcore::smoothed $static $t $clockPeriod $period] [modelcore::smoothed $model $t $clockPeriod $period]]
        foreach value $values series {0 1 2} {
            for {set k 1} {$k <= 5} {incr k} {
                lassign [lindex $sums $series [expr {$k - 1}]] re im
                lset sums $series [expr {$k - 1}] [list [expr {$re + $value * cos($k * $omega * $t)}] [expr {$im + $value * sin($k * $omega * $t)}]]
            }
        }
    }
    return [lmap series $sums {lmap pair $series {lmap part $pair {expr {2.0 * $part / $count}}}}]
}

# Worst error of a prediction over harmonics 2 to 5, in dB below the measured fundamental, and
# the prediction's error on the fundamental in gain (percent) and phase (degrees). A delay is
# not distortion, so each harmonic k of the prediction is first turned back by k times the
# fundamental's phase error.
proc modelcore::memory_errors {measured predicted} {
    lassign [lindex $measured 0] re1 im1
    lassign [lindex $predicted 0] pre pim
    set fundamental [expr {hypot($re1, $im1)}]
    set shift [expr {atan2($pim * $re1 - $pre * $im1, $pre * $re1 + $pim * $im1)}]
    set worst 0.0
    for {set k 1} {$k < 5} {incr k} {
        lassign [lindex $measured $k] re im
        lassign [lindex $predicted $k] pre pim
        set angle [expr {-($k + 1) * $shift}]
        set turnedRe [expr {$pre * cos($angle) - $pim * sin($angle)}]
        set turnedIm [expr {$pre * sin($angle) + $pim * cos($angle)}]
        set worst [expr {max($worst, hypot($re - $turnedRe, $im - $turnedIm) / $fundamental)}]
    }
    lassign [lindex $predicted 0] pre pim
    set gain [expr {100.0 * (hypot($pre, $pim) / $fundamental - 1.0)}]
    return [list [expr {20.0 * log10(max($worst, 1e-12))}] $gain [expr {180.0 / acos(-1) * $shift}]]
}

# Parameter file of both channel models, one "name value" line each in SI units. The first line
# names the generator and the run.
proc modelcore::write_parameters {path origin centre fits offsets buffers stage} {
    variable bandLow
    variable bandHigh
    variable channels
    set lines [list "# $origin" "fclk $::env(SIGNOFF_FCLK)" "vcm $centre" [format "band %.6g" [expr {$bandHigh - $bandLow}]]]
    foreach name $channels {
        set k 0
        foreach coefficient [dict get $fits $name coefficients] {
            lappend lines [format "${name}_c$k %.10g" $coefficient]
            incr k
        }
        lappend lines [format "${name}_offset %.6e" [dict get $offsets $name]] \
            [format "${name}_gain %.8f" [dict get $buffers ${name}_gain]] \
            [format "${name}_bandwidth %.6e" [dict get $buffers ${name}_bandwidth]] \
            [format "${name}_noise %.6e" [dict get $buffers ${name}_output_noise]] \
            [format "${name}_diffusion %.6e" [dict get $stage diffusion]]
    }
    lappend lines [format "half_ratio %.8f" [dict get $buffers half_ratio]] [format "half_pole %.6e" [dict get $buffers half_pole]]
    modelcore::write $path $lines
}

# The model harness, which model/Makefile builds before any signoff run.
proc modelcore::harness {} {
    variable root
    set path [file join $root build model harness jiaro_model_tb]
    if {![file executable $path]} {
        error "no model harness at $path: run make -C model first"
    }
    return $path
}

proc modelcore::run_harness {folder name arguments} {
    set log [file join $folder $name.log]
    if {[catch {exec [modelcore::harness] {*}$arguments > $log 2>@1} message]} {
        error "the model harness failed in its $name run ($message), see $log"
    }
}

# Model at the settled levels: {vin hertz_main hertz_half} from the mean phase advance per clock.
# The half channel is driven so that its divider gives it the level, as the core's did.
proc modelcore::model_levels {folder parameters levels centre ratio} {
    set fclk $::env(SIGNOFF_FCLK)
    set input [file join $folder model_levels.txt]
    modelcore::write $input [lmap level $levels {format "%.9f %.9f" $level [expr {$centre + ($level - $centre) / $ratio}]}]
    set output [file join $folder model_levels.out]
    file delete $output
    modelcore::run_harness $folder model_levels [list +mode=levels +channel_params=$parameters +levels=$input +out=$output \
                                                      +channel_seed=[modelcore::seed]]
    set result {}
    set channel [open $output r]
    while {[gets $channel line] >= 0} {
        if {![regexp {^level (\S+) (\S+) (\S+) (\S+)$} $line -> main mainRate half halfRate]} {
            close $channel
            error "cannot read '$line' in $output"
        }
        lappend result [list $main [expr {$mainRate * $fclk / 30.0}] [expr {$halfRate * $fclk / 30.0}]]
    }
    close $channel
    if {[llength $result] != [llength $levels]} {
        error "the model gave [llength $result] of [llength $levels] levels"
    }
    return $result
}

# Worst difference between the model and the transistors over the settled levels and both
# channels, in percent of each channel's span: {worst lines}.
proc modelcore::curve_error {curves modelled spans} {
    set worst 0.0
    set lines {}
    foreach row $modelled {
        lassign $row vin modelMain modelHalf
        foreach name {main half} model [list $modelMain $modelHalf] {
            set found 0
            foreach level [dict get $curves $name levels] {
                lassign $level at hertz
                if {abs($at - $vin) < 1e-6} {
                    set error [expr {100.0 * ($model - $hertz) / [dict get $spans $name]}]
                    set worst [expr {max($worst, abs($error))}]
                    lappend lines [format "level %s %.3f V: transistors %.4f MHz, model %.4f MHz, %+.4f %% of span" \
                                       $name $vin [expr {$hertz / 1e6}] [expr {$model / 1e6}] $error]
                    set found 1
                }
            }
            if {!$found} {
                error "no transistor level at $vin V"
            }
        }
    }
    return [list $worst $lines]
}

proc modelcore::seed {} {
    set seed $::env(SIGNOFF_SEED)
    return [expr {$seed eq "" ? 0 : $seed}]
}

# Tone through both models and the engine, then the figures from its words and weight reads.
proc modelcore::model_tone {folder parameters centre low high} {
    variable root
    variable toneBin
    variable toneDbfs
    set amplitude [expr {0.5 * ($high - $low) * pow(10.0, $toneDbfs / 20.0)}]
    set words [file join $folder model_tone.words]
    set reads [file join $folder model_tone.reads]
    file delete $words $reads
    modelcore::run_harness $folder model_tone [list +mode=tone +channel_params=$parameters +amplitude=$amplitude \
                                                    +bin=$toneBin +out=$words +reads=$reads +channel_seed=[modelcore::seed]]
    if {[catch {exec python3 [file join $root scripts model_figures.py] --params $parameters --words $words \
                    --reads $reads --bin $toneBin --amplitude $amplitude 2>@1} output]} {
        error "model figures: $output"
    }
    return $output
}

# Names the netlist's form of jiaro_core for the parameter file's first line.
proc modelcore::netlist_form {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [expr {[regexp -nocase {jiaro_core, extracted} $text] ? "extracted jiaro_core" : "jiaro_core schematic"}]
}

proc modelcore::main {input} {
    global env
    variable channels
    variable below
    variable above
    variable sides
    set folder $env(SIGNOFF_DIR)
    set centre $env(SIGNOFF_VCM)
    set low $env(SIGNOFF_VIN_MIN)
    set high $env(SIGNOFF_VIN_MAX)
    set nominal [expr {$env(SIGNOFF_SEED) eq ""}]

    # The settled levels run at the nominal sample only, where the model's agreement is judged.
    switch -- $input {
        sweep {
            set levels [expr {$nominal ? [lmap side $sides {expr {$centre + $side * ($high - $low)}}] : {}}]
        }
        staircase {
            set levels [modelcore::levels $low $high]
        }
        tone {
            set levels {}
        }
        default {
            error "the input is sweep, staircase or tone, not '$input'"
        }
    }
    lassign [modelcore::sweep_input [expr {$low - $below}] [expr {$high + $above}] $centre $levels] stimulus windows
    set tone {}
    set stop [lindex $stimulus end-1]
    if {$input eq "tone"} {
        variable memoryFrequency
        variable memorySettle
        set delay $stop
        set start [expr {$delay + $memorySettle}]
        set stop [expr {$start + 1.0 / $memoryFrequency + 5e-9}]
        set amplitude [expr {0.5 * ($high - $low)}]
        lappend windows [list tone $start [expr {$start + 1.0 / $memoryFrequency}] $amplitude]
        set tone [list $delay $amplitude $memoryFrequency $stop]
    }
    set deck [file join $folder model_core.sp]
    modelcore::core_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stimulus $tone
    set seconds [modelcore::simulate $deck model_core.dat]
    puts [format "ngspice analysis %.1f s for %.0f ns of jiaro_core" $seconds [expr {$stop * 1e9}]]
    set curves [modelcore::read_core [file join $folder model_core.dat] $windows $centre]

    # curves
    set fits {}
    set offsets {}
    set spans {}
    set fitted {}
    foreach name $channels {
        set curve [dict get $curves $name]
        set offset [dict get $curve offset]
        set fit [modelcore::fit [dict get $curve ramp] $centre $low $high $offset]
        dict set fits $name $fit
        dict set offsets $name $offset
        set coefficients [dict get $fit coefficients]
        set values [lmap level [modelcore::levels $low $high] {wave::polyval $coefficients [expr {$level + $offset - $centre}]}]
        dict set fitted $name $values
        dict set spans $name [expr {[lindex $values end] - [lindex $values 0]}]
        foreach level [modelcore::levels $low $high] value $values {
            puts [format "curve %s %.3f V %.4f MHz" $name $level [expr {$value / 1e6}]]
        }
    }

    # Each ring's mean load on its buffer: half the core's current less the buffer's own, which
    # the buffer run measures, and the charge of the half of the phase nodes that sit high.
    set ramp [concat [dict get $curves main ramp] [dict get $curves half ramp]]
    lassign [modelcore::core_current $ramp $centre $low $high] core coreSlope
    set ringHertz [wave::polyval [dict get $fits main coefficients] 0.0]
    set guess [expr {$core / 2 - 220e-6}]
    set load [list $guess [expr {$coreSlope / 2}] [expr {$guess / (2.0 * $centre * $ringHertz)}]]
    set deck [file join $folder model_buffer.sp]
    modelcore::buffer_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $load $core
    set seconds [modelcore::simulate $deck {model_buffer.events model_buffer_ac.dat model_noise_main.dat model_noise_half.dat model_noise_divider.dat}]
    puts [format "ngspice analysis %.1f s for the buffers and the divider" $seconds]
    puts "buffer noise, bandwidth and gain: .noise, .ac and .op of the schematic buffer (circuits/jiaro_buffer.sp), whose running ring is replaced by its mean current and charge"
    set buffers [modelcore::read_buffers $folder $env(SIGNOFF_TEMP)]
    set ringCurrent [expr {$core / 2 - [dict get $buffers quiescent_main]}]

    set deck [file join $folder model_stage.sp]
    modelcore::stage_deck $deck $env(SIGNOFF_HEADER) $ringHertz
    set seconds [modelcore::simulate $deck {model_stage.events model_stage_noise.dat}]
    puts [format "ngspice analysis %.1f s for one ring stage" $seconds]
    puts "ring phase noise: an estimate from .noise of one stage of the ring schematic held at its trip point, taken as white frequency noise"
    set stage [modelcore::read_stage $folder $ringHertz $ringCurrent]

    set parameters [file join $folder channel.params]
    set origin [format "scripts/model_core.tcl, model bench at %s, %s, %s" $env(SIGNOFF_CORNER) \
                    [expr {$nominal ? "nominal sample" : "mismatch sample $env(SIGNOFF_SEED)"}] [modelcore::netlist_form $env(SIGNOFF_NETLIST)]]
    modelcore::write_parameters $parameters $origin $centre $fits $offsets $buffers $stage

    # model
    set agreement ""
    if {$levels ne ""} {
        set checked [lsort -real -unique [concat $levels [list $centre]]]
        set modelled [modelcore::model_levels $folder $parameters $checked $centre [dict get $buffers half_ratio]]
        lassign [modelcore::curve_error $curves $modelled $spans] agreement lines
        puts [join $lines \n]
    }
    set tone [modelcore::model_tone $folder $parameters $centre $low $high]

    # memory against the model, with the tone input
    set memory {}
    if {$input eq "tone"} {
        foreach name $channels {
            set series [modelcore::memory [dict get $curves $name tone] [dict get $fits $name coefficients] $centre \
                            [dict get $offsets $name] [dict get $buffers ${name}_gain] [dict get $buffers ${name}_bandwidth] \
                            [expr {0.5 * ($high - $low)}] $memoryFrequency $delay]
            lassign $series measured static model
            lassign [lindex $measured 0] re1 im1
            for {set k 2} {$k <= 5} {incr k} {
                lassign [lindex $measured [expr {$k - 1}]] re im
                puts [format "tone %s harmonic %d: %.1f dBc measured" $name $k [expr {20 * log10(hypot($re, $im) / hypot($re1, $im1))}]]
            }
            lassign [modelcore::memory_errors $measured $static] ringError
            lassign [modelcore::memory_errors $measured $model] modelError gainError phaseError
            lappend memory [list ${name}_tone_ring_error_db $ringError] [list ${name}_tone_model_error_db $modelError] \
                [list ${name}_tone_gain_error_pct $gainError] [list ${name}_tone_phase_error_deg $phaseError]
        }
    }

    # figures
    foreach name $channels {
        set fit [dict get $fits $name]
        set k 0
        foreach coefficient [dict get $fit coefficients] {
            wave::figure ${name}_c$k [expr {$coefficient / 1e6}]
            incr k
        }
        wave::figure ${name}_fit_rms_pct [dict get $fit rms_pct]
        wave::figure ${name}_span [dict get $fit span]
        wave::figure ${name}_offset_mv [expr {1e3 * [dict get $offsets $name]}]
        wave::figure ${name}_bandwidth_mhz [expr {[dict get $buffers ${name}_bandwidth] / 1e6}]
        wave::figure ${name}_gain [dict get $buffers ${name}_gain]
    }
    wave::figure shape_pct [modelcore::shape [dict get $fitted main] [dict get $fitted half]]
    wave::figure main_noise_uv [expr {1e6 * [dict get $buffers main_input_noise]}]
    wave::figure half_noise_uv [expr {1e6 * [dict get $buffers half_output_noise]}]
    wave::figure divider_noise_uv [expr {1e6 * [dict get $buffers divider_output_noise]}]
    wave::figure divider_ratio [dict get $buffers half_ratio]
    wave::figure divider_pole_mhz [expr {[dict get $buffers half_pole] / 1e6}]
    wave::figure ring_ma [expr {1e3 * $ringCurrent}]
    wave::figure buffer_ua [expr {1e6 * [dict get $buffers quiescent_main]}]
    wave::figure ring_jitter_fs [expr {1e15 * [dict get $stage jitter]}]
    if {$agreement ne ""} {
        wave::figure curve_error_pct $agreement
    }
    foreach pair $memory {
        wave::figure {*}$pair
    }
    puts $tone
    cpuself::report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelcore::main [lindex $argv 0]} message]} {
        puts stderr "model_core: $message"
        exit 1
    }
}
