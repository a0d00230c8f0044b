# Tests of the model bench's transistor part
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts model_core.tcl]

# a ring curve with every term of a fifth-order fit, hertz against volts about 0.85 V
proc ring {volts} {
    set x [expr {$volts - 0.85}]
    return [expr {5.4e8 + 1.9e9 * $x + 2.0e9 * $x * $x - 3.0e9 * $x ** 3 + 8.0e10 * $x ** 4 - 2.0e11 * $x ** 5}]
}

proc span {} {
    return [expr {[ring 0.95] - [ring 0.75]}]
}

# Writes what the core deck saves: the input, the core's current, both supplies and the 30 ring
# phases. input is a lambda of time; each supply follows the input plus its offset through a
# first-order lag of tau seconds, and each ring runs at ring(vreg) + shift (hertz). The core
# draws 2.4 mA plus 6 mS for each channel's vreg above 0.85 V. From flip seconds on, main ring
# phases 3 and 4 are swapped.
proc sweep {path input stop offsets {tau 5e-9} {shift {0 0}} {flip ""} {step 10e-12}} {
    set channel [open $path w]
    puts $channel "time [join [lmap name [lrange [modelcore::vectors] 1 end] {expr {[string match i(*) $name] ? $name : "v($name)"}}] { }]"
    set names {main half}
    set vreg(main) [expr {[apply $input 0] + [lindex $offsets 0]}]
    set vreg(half) [expr {[apply $input 0] + [lindex $offsets 1]}]
    set phase(main) 0.013
    set phase(half) 0.271
    set pi2 [expr {2 * acos(-1)}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set vin [apply $input $t]
        set current [expr {2.4e-3 + 6e-3 * ($vreg(main) + $vreg(half) - 1.7)}]
        set row [list [format %.6e $t] [format %.7f $vin] [format %.7e $current]]
        foreach name $names offset $offsets extra $shift {
            set target [expr {$vin + $offset}]
            set last $vreg($name)
            set vreg($name) [expr {$vreg($name) + ($target - $vreg($name)) * (1 - exp(-$step / $tau))}]
            set phase($name) [expr {$phase($name) + ([ring [expr {0.5 * ($last + $vreg($name))}]] + $extra) * $step}]
            lappend row [format %.7f $vreg($name)]
            set order {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
            if {$name eq "main" && $flip ne "" && $t >= $flip} {
                set order {0 1 2 4 3 5 6 7 8 9 10 11 12 13 14}
            }
            foreach node $order {
                # node k lags node k - 1 by one stage and is inverted
                set angle [expr {$pi2 * ($phase($name) - $node / 30.0 + $node / 2.0)}]
                lappend row [format %.6f [expr {0.5 * $vreg($name) * (1 + sin($angle))}]]
            }
        }
        puts $channel [join $row { }]
    }
    close $channel
}

# the bench's own input as a lambda of time, and its windows
proc bench_input {levels {high 0.98}} {
    lassign [modelcore::sweep_input 0.725 $high 0.85 $levels] points windows
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    return [list [list t "wave::at [list $times] [list $values] \$t"] [lindex $times end] $windows]
}

# One synthetic nominal run, shared by the tests that read it: offsets of +3 and -2 mV through a
# 3 ns lag, and the half ring 0.5 MHz fast.
set shared [makeDirectory shared]
lassign [bench_input {0.92 0.78}] sharedInput sharedStop sharedWindows
sweep [file join $shared model_core.dat] $sharedInput $sharedStop {0.003 -0.002} 3e-9 {0 0.5e6}
set sharedCurves [modelcore::read_core [file join $shared model_core.dat] $sharedWindows 0.85]

test polyfit-quintic {a fifth-order polynomial is found again} -body {
    set pairs {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {0.01 * $k}]
        lappend pairs [list $x [expr {[ring [expr {0.85 + $x}]]}]]
    }
    lmap c [modelcore::polyfit $pairs 5 0.1] {format %.4g $c}
} -result {5.4e+08 1.9e+09 2e+09 -3e+09 8e+10 -2e+11}

test polyfit-short {too few points fail} -body {
    modelcore::polyfit {{0 1} {1 2}} 2 1.0
} -returnCodes error -match glob -result {2 points cannot fix a polynomial of order 2}

test input-sample {a mismatch sample ramps up, comes back to the centre and rests} -body {
    lassign [modelcore::sweep_input 0.725 0.98 0.85] points windows
    list [lrange $points 0 5] [lindex $points end] [format %.1f [expr {[lindex $points end-1] * 1e9}]] \
        [lmap window $windows {lindex $window 0}] [format %.3f [expr {([lindex $windows 1 2] - [lindex $windows 1 1]) * 1e9}]]
} -result {{0 0.725 10e-9 0.725 1.0444444444444445e-7 0.98} 0.85 192.6 {ramp offset} 12.500}

test input-levels {the nominal sample comes down through the levels and rests longest at the centre} -body {
    lassign [modelcore::sweep_input 0.725 0.98 0.85 {0.78 0.92}] points windows
    set result {}
    foreach window $windows {
        lassign $window kind start stop level
        # the input holds the level over the window and moves on a nanosecond after it
        set times {}
        set values {}
        foreach {t v} $points {
            lappend times $t
            lappend values $v
        }
        lappend result [list $kind $level [expr {[wave::at $times $values $start] == $level && [wave::at $times $values [expr {$stop + 0.99e-9}]] == $level}]]
    }
    set result
} -result {{ramp 0.725 0} {level 0.92 1} {level 0.85 1} {offset 0.85 1} {level 0.78 1}}

test input-outside {a level outside the sweep fails} -body {
    modelcore::sweep_input 0.725 0.98 0.85 {0.99}
} -returnCodes error -result {the settled levels must lie inside the sweep}

test read-core {offsets, curves and settled levels from a synthetic run through a lagging buffer} -body {
    set result {}
    foreach name {main half} offset {0.003 -0.002} shift {0 0.5e6} {
        set curve [dict get $sharedCurves $name]
        lappend result [format %.3f [expr {1e3 * [dict get $curve offset]}]]
        set fit [modelcore::fit [dict get $curve ramp] 0.85 0.75 0.95 $offset]
        set worst 0.0
        foreach level [modelcore::levels 0.75 0.95] {
            set volts [expr {$level + $offset}]
            set worst [expr {max($worst, abs([wave::polyval [dict get $fit coefficients] [expr {$volts - 0.85}]] - [ring $volts] - $shift))}]
        }
        lappend result [expr {$worst < 0.02e-2 * [span]}]
        foreach level [dict get $curve levels] {
            lassign $level vin hertz
            lappend result $vin [expr {abs($hertz - [ring [expr {$vin + $offset}]] - $shift) < 0.01e-2 * [span]}]
        }
    }
    set result
} -result {3.000 1 0.92 1 0.85 1 0.78 1 -2.000 1 0.92 1 0.85 1 0.78 1}

test fit-span {the span ratio takes the offset} -body {
    set fit [modelcore::fit [dict get $sharedCurves main ramp] 0.85 0.75 0.95 0.003]
    expr {abs([dict get $fit span] - [ring 0.953] / [ring 0.753]) < 1e-4}
} -result 1

test fit-worst-both-orders {the larger of two bumps on the ramp is the worst residual, in either order} -body {
    set result {}
    foreach {up down} {2e6 -0.5e6 0.5e6 -2e6} {
        set ramp {}
        foreach point [dict get $sharedCurves main ramp] {
            set vreg [lindex $point 0]
            if {abs($vreg - 0.80) < 0.0005} {
                lset point 1 [expr {[lindex $point 1] + $up}]
            } elseif {abs($vreg - 0.90) < 0.0005} {
                lset point 1 [expr {[lindex $point 1] + $down}]
            }
            lappend ramp $point
        }
        lappend result [format %.2f [dict get [modelcore::fit $ramp 0.85 0.75 0.95 0.003] worst_pct]]
    }
    set result
} -result {0.52 0.53}

test fit-short-ramp {a ramp that stops short of the range fails} -body {
    set ramp [lmap point [dict get $sharedCurves main ramp] {expr {[lindex $point 0] < 0.94 ? $point : [continue]}}]
    modelcore::fit $ramp 0.85 0.75 0.95 0.003
} -returnCodes error -match glob -result {the ramp covers only*}

test core-current {the core's current and its slope at the centre} -body {
    set ramp [concat [dict get $sharedCurves main ramp] [dict get $sharedCurves half ramp]]
    lassign [modelcore::core_current $ramp 0.85 0.75 0.95] value slope
    # the supplies sit 5 mV apart, which puts the two channels' points 0.03 mA either side
    list [expr {abs($value - 2.4e-3) < 1e-6}] [format %.2f [expr {1e3 * $slope}]]
} -result {1 12.00}

test shape-alike {curves alike up to gain and offset differ by nothing} -body {
    set first [lmap v [modelcore::levels 0.75 0.95] {ring $v}]
    set second [lmap y $first {expr {0.97 * $y - 3e6}}]
    expr {[modelcore::shape $first $second] < 1e-9}
} -result 1

test shape-worst-both-orders {the larger of two bumps is taken, in either order} -body {
    set base [lmap v [modelcore::levels 0.75 0.95] {ring $v}]
    set one $base
    lset one 10 [expr {[lindex $one 10] + 2e6}]
    lset one 4 [expr {[lindex $one 4] - 0.5e6}]
    set two $base
    lset two 10 [expr {[lindex $two 10] + 0.5e6}]
    lset two 4 [expr {[lindex $two 4] - 2e6}]
    list [format %.4f [modelcore::shape $one $base]] [format %.4f [modelcore::shape $two $base]]
} -result {0.5216 0.4957}

test misordered {a ring whose edges come out of order fails} -setup {
    set folder [makeDirectory misordered]
    lassign [bench_input {}] input stop windows
    sweep [file join $folder model_core.dat] $input 60e-9 {0 0} 5e-9 {0 0} 30e-9
} -body {
    modelcore::read_core [file join $folder model_core.dat] $windows 0.85
} -cleanup {
    removeDirectory misordered
} -returnCodes error -match glob -result {ring edges out of order at*}

test read-missing {a missing waveform file fails} -body {
    modelcore::read_core /nonexistent/model_core.dat {} 0.85
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a file without the ring phases fails} -setup {
    set folder [makeDirectory garbled]
    set channel [open [file join $folder model_core.dat] w]
    puts $channel "time v(vin) i(vcore_sense) v(vreg_main)"
    puts $channel "0 0.75 0.002 0.75"
    puts $channel "1e-9 0.75 0.002 0.75"
    close $channel
} -body {
    modelcore::read_core [file join $folder model_core.dat] {} 0.85
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*has no vector*}

# white density e over the band gives e sqrt(band); flicker e^2 f0 / f gives e sqrt(f0 ln(high / low))
proc density {shape scale} {
    set points {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {1e3 * pow(10, $k / 50.0)}]
        lappend points [list $f [expr {$shape eq "white" ? $scale : $scale * sqrt(1e3 / $f)}]]
    }
    return $points
}

test band-white {white noise over the band} -body {
    format %.6g [modelcore::band_rms [density white 20e-9] 1e3 2.5e6]
} -result [format %.6g [expr {20e-9 * sqrt(2.5e6 - 1e3)}]]

test band-flicker {flicker noise over the band} -body {
    format %.6g [modelcore::band_rms [density flicker 1e-6] 1e3 2.5e6]
} -result [format %.6g [expr {1e-6 * sqrt(1e3 * log(2500.0))}]]

test band-double {twice the density is twice the noise} -body {
    format %.6f [expr {[modelcore::band_rms [density white 40e-9] 1e3 2.5e6] / [modelcore::band_rms [density white 20e-9] 1e3 2.5e6]}]
} -result 2.000000

test band-short {a spectrum that stops inside the band fails} -body {
    modelcore::band_rms [lrange [density white 20e-9] 0 100] 1e3 2.5e6
} -returnCodes error -match glob -result {the noise spectrum covers*}

test band-negative {a negative density fails} -body {
    set points [density white 20e-9]
    lset points 7 1 -1e-9
    modelcore::band_rms $points 1e3 2.5e6
} -returnCodes error -match glob -result {a noise density of -1e-9*}

# first-order response with its pole at pole hertz, {hertz re im}
proc first_order {pole} {
    set points {}
    for {set k 0} {$k <= 275} {incr k} {
        set f [expr {1e4 * pow(10, $k / 50.0)}]
        set x [expr {$f / $pole}]
        lappend points [list $f [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
    }
    return $points
}

test corner-first-order {the 3 dB frequency of one pole} -body {
    expr {abs([modelcore::corner_frequency [first_order 45e6]] / 45e6 - 1) < 2e-3}
} -result 1

test corner-never {a response that never falls 3 dB fails} -body {
    modelcore::corner_frequency [lmap point [first_order 45e6] {lreplace $point 1 2 0.9 0.0}]
} -returnCodes error -result {the response never falls 3 dB}

test delay-first-order {the pole that gives the same delay} -body {
    expr {abs([modelcore::delay_pole [first_order 150e6] 1e6] / 150e6 - 1) < 1e-3}
} -result 1

test delay-leading {a response that leads fails} -body {
    modelcore::delay_pole [lmap point [first_order 150e6] {lreplace $point 2 2 [expr {-[lindex $point 2]}]}] 1e6
} -returnCodes error -match glob -result {the response leads*}

test printed-values {ngspice's printed values are read with their names} -setup {
    set path [makeFile "half_low = 7.9999986072e-01\ncurrent_low = -2.496097441e-06\n" printed.txt]
} -body {
    dict get [modelcore::printed $path {half_low current_low}] current_low
} -result -2.496097441e-06

test printed-garbled {a line that is not a printed value fails} -setup {
    set path [makeFile "half_low = 7.9999986072e-01\nError: no such vector\n" printed.txt]
} -body {
    modelcore::printed $path {half_low}
} -returnCodes error -match glob -result {*cannot read 'Error: no such vector'}

test printed-missing {a value that was never printed fails} -setup {
    set path [makeFile "half_low = 0.8\n" printed.txt]
} -body {
    modelcore::printed $path {half_low half_high}
} -returnCodes error -match glob -result {*has no half_high}

# stage run files: a white noise current of density amps, held current held
proc stage_files {folder amps held} {
    set channel [open [file join $folder model_stage.events] w]
    puts $channel "trip_level = 0.43\ntrip_current = 5.0e-05\nheld_current = $held"
    close $channel
    set channel [open [file join $folder model_stage_noise.dat] w]
    puts $channel "frequency onoise_spectrum"
    foreach f {5e7 1e8 5e8 1e9 5e9} {
        puts $channel "$f $amps"
    }
    close $channel
}

test stage-diffusion {period jitter and phase diffusion of the ring} -setup {
    set folder [makeDirectory stage]
    stage_files $folder 4e-12 1e-10
} -body {
    set stage [modelcore::read_stage $folder 5e8 1e-3]
    # S = 1.6e-23 A^2/Hz: a period jitters by S T / (2 I^2), the phase by f^2 S / (2 I^2) per second
    list [format %.4g [dict get $stage jitter]] [format %.4g [dict get $stage diffusion]]
} -cleanup {
    removeDirectory stage
} -result [list [format %.4g [expr {sqrt(1.6e-23 / 5e8 / 2e-6)}]] [format %.4g [expr {25e16 * 1.6e-23 / 2e-6}]]]

test stage-not-held {a stage off its trip point fails} -setup {
    set folder [makeDirectory stage]
    stage_files $folder 4e-12 1e-6
} -body {
    modelcore::read_stage $folder 5e8 1e-3
} -cleanup {
    removeDirectory stage
} -returnCodes error -result {the held stage is not at its trip point}

test curve-error-worst {the worst error over levels and channels, in either order} -body {
    set curves [dict create main [dict create levels {{0.78 3.7e8} {0.92 6.3e8}}] half [dict create levels {{0.78 3.7e8} {0.92 6.3e8}}]]
    set spans {main 3.6e8 half 3.6e8}
    set one [lindex [modelcore::curve_error $curves {{0.78 3.7036e8 3.7e8} {0.92 6.3e8 6.2991e8}} $spans] 0]
    set two [lindex [modelcore::curve_error $curves {{0.78 3.7009e8 3.7e8} {0.92 6.3e8 6.2964e8}} $spans] 0]
    list [format %.3f $one] [format %.3f $two]
} -result {0.100 0.100}

test curve-error-missing {a level the transistors did not run fails} -body {
    set curves [dict create main [dict create levels {{0.78 3.7e8}}] half [dict create levels {{0.78 3.7e8}}]]
    modelcore::curve_error $curves {{0.92 6.3e8 6.3e8}} {main 3.6e8 half 3.6e8}
} -returnCodes error -result {no transistor level at 0.92 V}

test core-deck-schematic {the core's schematic joins a netlist of its cells} -setup {
    set folder [makeDirectory deck-cells]
    set netlist [makeFile ".subckt jiaro_buffer vdd vss inp fb vreg nbias\n.ends\n" cells.spice $folder]
} -body {
    modelcore::core_deck [file join $folder model_core.sp] header.spice $netlist [lindex [modelcore::sweep_input 0.725 0.98 0.85] 0]
    set channel [open [file join $folder model_core.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {circuits/jiaro_core.sp} $text] [regexp {tran 10p 1.92\d*e-07} $text] [regexp {v\(ph_half13\)=0.725 v\(ph_half14\)=0\M} $text] \
        [regexp {wrdata \S+ v\(vin\) i\(vcore_sense\) v\(vreg_main\)} $text]
} -cleanup {
    removeDirectory deck-cells
} -result {1 1 1 1}

test core-deck-drawn {a netlist that holds jiaro_core is simulated alone} -setup {
    set folder [makeDirectory deck-core]
    set netlist [makeFile ".SUBCKT jiaro_core vdd vss\n.ends\n" cells.spice $folder]
} -body {
    modelcore::core_deck [file join $folder model_core.sp] header.spice $netlist [lindex [modelcore::sweep_input 0.725 0.98 0.85] 0]
    set channel [open [file join $folder model_core.sp] r]
    set text [read $channel]
    close $channel
    regexp {circuits/jiaro_core.sp} $text
} -cleanup {
    removeDirectory deck-core
} -result 0

test buffer-deck {the schematic buffer joins a netlist without one, with the ring's load} -setup {
    set folder [makeDirectory deck-buffer]
    set netlist [makeFile ".subckt jiaro_divider vin vcm vhalf vss\n.ends\n" cells.spice $folder]
} -body {
    modelcore::buffer_deck [file join $folder model_buffer.sp] header.spice $netlist {1e-3 6e-3 1.2e-12} 2.6e-3
    set channel [open [file join $folder model_buffer.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {circuits/jiaro_buffer.sp} $text] [regexp {ring_current=1.000000e-03 ring_slope=6.000000e-03 ring_capacitance=1.200000e-12} $text] \
        [regexp {core_current=2.600000e-03} $text]
} -cleanup {
    removeDirectory deck-buffer
} -result {1 1 1}

test stage-deck {the stage takes the ring schematic's devices} -setup {
    set folder [makeDirectory deck-stage]
} -body {
    modelcore::stage_deck [file join $folder model_stage.sp] header.spice 5e8
    set channel [open [file join $folder model_stage.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {xstage_p output gate vreg vreg sg13_lv_pmos w=28u l=0.13u} $text] [regexp {xtrip_n trip trip 0 0 sg13_lv_nmos w=14u l=0.13u} $text]
} -cleanup {
    removeDirectory deck-stage
} -result {1 1}

test parameters {the parameter file holds every name the channel model reads} -setup {
    set folder [makeDirectory parameters]
    set ::env(SIGNOFF_FCLK) 320000000.0
} -body {
    set fit [dict create coefficients {5e8 1.9e9 2e9 -3e9 8e10 -2e11}]
    set buffers [dict create main_bandwidth 6e7 half_bandwidth 6e7 main_output_noise 2e-5 half_output_noise 3e-5 \
                     main_gain 0.999 half_gain 0.998 half_ratio 0.5 half_pole 1.5e8]
    modelcore::write_parameters [file join $folder channel.params] "a test" 0.85 [dict create main $fit half $fit] \
        {main 1e-4 half -1e-4} $buffers {diffusion 2.0}
    set channel [open [file join $folder channel.params] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [lsort [lmap line [lrange $lines 1 end] {lindex $line 0}]]
} -cleanup {
    removeDirectory parameters
} -result [list "# a test" [lsort {fclk vcm band main_c0 main_c1 main_c2 main_c3 main_c4 main_c5 main_offset main_gain main_bandwidth
    main_noise main_diffusion half_c0 half_c1 half_c2 half_c3 half_c4 half_c5 half_offset half_gain half_bandwidth half_noise
    half_diffusion half_ratio half_pole}]]

test memory-first-order {a static ring behind a first-order buffer matches the model, and a wrong bandwidth shows} -setup {
    set folder [makeDirectory memory]
    # 20 ns at the centre, then a 25 MHz tone of 50 mV through a 3 ns lag
    set input {t {expr {$t < 20e-9 ? 0.85 : 0.85 + 0.05 * sin(2 * acos(-1) * 25e6 * ($t - 20e-9))}}}
    sweep [file join $folder model_core.dat] $input 110e-9 {0.003 -0.002} 3e-9
} -body {
    set curves [modelcore::read_core [file join $folder model_core.dat] {{offset 8e-9 18e-9 0.85} {tone 60e-9 100e-9 0.05}} 0.85]
    set coefficients {5.4e8 1.9e9 2.0e9 -3.0e9 8.0e10 -2.0e11}
    set bandwidth [expr {1 / (2 * acos(-1) * 3e-9)}]
    set result {}
    foreach factor {1 10} {
        lassign [modelcore::memory [dict get $curves main tone] $coefficients 0.85 0.003 1.0 [expr {$factor * $bandwidth}] 0.05 25e6 20e-9] \
            measured static model
        lassign [modelcore::memory_errors $measured $static] ring
        lassign [modelcore::memory_errors $measured $model] whole gain phase
        lappend result [expr {$ring < -70}] [expr {$whole < -60}] [expr {abs($gain) < 0.05}] [expr {abs($phase) < 0.1}]
    }
    set result
} -cleanup {
    removeDirectory memory
} -result {1 1 1 1 1 0 0 0}

removeDirectory shared
cleanupTests
