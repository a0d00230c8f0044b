# Tests of the model bench's channel curves
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts model_core.tcl]

# a ring curve with every term of a fifth-order fit, hertz against volts about 0.85 V
proc ring {volts} {
    set x [expr {$volts - 0.85}]
    return [expr {5.4e8 + 1.9e9 * $x + 2.0e9 * $x * $x - 3.0e9 * $x ** 3 + 8.0e10 * $x ** 4 - 2.0e11 * $x ** 5}]
}

# Writes what the model deck saves: the input, both supplies and the 30 ring phases.
# input is a lambda of time; each supply follows the input plus its offset through a first-order
# lag of tau seconds, and each ring runs at ring(vreg) + shift (hertz) from phase start.
# From flip seconds on, main ring phases 3 and 4 are swapped.
proc sweep {path input stop offsets {tau 5e-9} {shift {0 0}} {flip ""} {step 10e-12}} {
    set channel [open $path w]
    puts $channel "time [join [lmap name [lrange [modelcore::vectors] 1 end] {string cat v($name)}] { }]"
    set names {main half}
    set vreg(main) [expr {[apply $input 0] + [lindex $offsets 0]}]
    set vreg(half) [expr {[apply $input 0] + [lindex $offsets 1]}]
    set phase(main) 0.013
    set phase(half) 0.271
    set pi2 [expr {2 * acos(-1)}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set vin [apply $input $t]
        set row [list [format %.6e $t] [format %.7f $vin]]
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

# the bench's own sweep as a lambda of time
proc sweep_input {{high 0.99}} {
    set points [modelcore::sweep_input 0.72 $high 0.85]
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    return [list [list t "wave::at [list $times] [list $values] \$t"] [lindex $times end]]
}

proc levels {} {
    return [modelcore::levels 0.75 0.95]
}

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

test local-quadratic {a local quadratic is exact on a quadratic} -body {
    set pairs {}
    for {set k -30} {$k <= 30} {incr k} {
        set x [expr {0.8 + 0.001 * $k}]
        lappend pairs [list $x [expr {1 + 2 * $x + 3 * $x * $x}]]
    }
    format %.9f [modelcore::local $pairs 0.81 0.01]
} -result [format %.9f [expr {1 + 2 * 0.81 + 3 * 0.81 * 0.81}]]

test local-one-sided {a level at the end of the sweep fails} -body {
    set pairs {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend pairs [list [expr {0.8 + 0.001 * $k}] 1.0]
    }
    modelcore::local $pairs 0.8 0.01
} -returnCodes error -match glob -result {the sweep has 0 periods below*}

test fit-quintic {a fifth-order curve fits exactly, with its span} -body {
    set points [lmap v [levels] {list $v [ring $v]}]
    set fit [modelcore::fit $points 0.85]
    list [expr {[dict get $fit residual_pct] < 1e-6}] [format %.6f [dict get $fit span]] \
        [format %.4g [lindex [dict get $fit coefficients] 1]]
} -result [list 1 [format %.6f [expr {[ring 0.95] / [ring 0.75]}]] 1.9e+09]

# numpy's polyfit and lstsq on the same points give the expected figures
test fit-bump {a raised point shows in the residual} -body {
    set points [lmap v [levels] {list $v [ring $v]}]
    lset points 7 1 [expr {[lindex $points 7 1] + 1e6}]
    format %.4f [dict get [modelcore::fit $points 0.85] residual_pct]
} -result 0.2137

test fit-worst-both-orders {the larger of two misfits is taken, in either order} -body {
    set result {}
    foreach {up down} {1e6 -0.4e6 0.4e6 -1e6} {
        set points [lmap v [levels] {list $v [ring $v]}]
        lset points 7 1 [expr {[lindex $points 7 1] + $up}]
        lset points 15 1 [expr {[lindex $points 15 1] + $down}]
        lappend result [format %.4f [dict get [modelcore::fit $points 0.85] residual_pct]]
    }
    set result
} -result {0.2085 0.2134}

test shape-alike {curves alike up to gain and offset differ by nothing} -body {
    set first [lmap v [levels] {ring $v}]
    set second [lmap y $first {expr {0.97 * $y - 3e6}}]
    expr {[modelcore::shape $first $second] < 1e-9}
} -result 1

test shape-bump {a bump on the first curve} -body {
    set first [lmap v [levels] {ring $v}]
    set second $first
    lset first 10 [expr {[lindex $first 10] + 1e6}]
    format %.4f [modelcore::shape $first $second]
} -result 0.2573

test shape-worst-both-orders {the larger of two bumps is taken, in either order} -body {
    set base [lmap v [levels] {ring $v}]
    set one $base
    lset one 10 [expr {[lindex $one 10] + 2e6}]
    lset one 4 [expr {[lindex $one 4] - 0.5e6}]
    set two $base
    lset two 10 [expr {[lindex $two 10] + 0.5e6}]
    lset two 4 [expr {[lindex $two 4] - 2e6}]
    list [format %.4f [modelcore::shape $one $base]] [format %.4f [modelcore::shape $two $base]]
} -result {0.5216 0.4957}

test sweep-curves {offsets and curves from a synthetic sweep through a lagging buffer} -setup {
    set folder [makeDirectory sweep-good]
    lassign [sweep_input] input stop
    sweep [file join $folder model_core.dat] $input $stop {0.003 -0.002} 3e-9
} -body {
    set curves [modelcore::sweep_curves [file join $folder model_core.dat] [levels] 0.85]
    set result {}
    foreach name {main half} offset {0.003 -0.002} {
        set curve [dict get $curves $name]
        lappend result [format %.2f [expr {1e3 * [dict get $curve offset]}]]
        set worst 0.0
        foreach point [dict get $curve points] {
            lassign $point volts hertz
            set worst [expr {max($worst, abs($hertz - [ring [expr {$volts + $offset}]]))}]
        }
        lappend result [expr {$worst < 0.02e-2 * ([ring 0.95] - [ring 0.75])}]
    }
    set result
} -cleanup {
    removeDirectory sweep-good
} -result {3.00 1 -2.00 1}

test sweep-shape {a shifted ring frequency is a pure offset, so no shape difference} -setup {
    set folder [makeDirectory sweep-shift]
    lassign [sweep_input] input stop
    sweep [file join $folder model_core.dat] $input $stop {0.0 0.0} 5e-9 {0 2e6}
} -body {
    set curves [modelcore::sweep_curves [file join $folder model_core.dat] [levels] 0.85]
    set main [lmap point [dict get $curves main points] {lindex $point 1}]
    set half [lmap point [dict get $curves half points] {lindex $point 1}]
    list [format %.2f [expr {([lindex $half 10] - [lindex $main 10]) / 1e6}]] [expr {[modelcore::shape $main $half] < 0.01}]
} -cleanup {
    removeDirectory sweep-shift
} -result {2.00 1}

test sweep-misordered {a ring whose edges come out of order fails} -setup {
    set folder [makeDirectory sweep-misordered]
    sweep [file join $folder model_core.dat] [lindex [sweep_input] 0] 60e-9 {0 0} 5e-9 {0 0} 30e-9
} -body {
    modelcore::sweep_curves [file join $folder model_core.dat] [levels] 0.85
} -cleanup {
    removeDirectory sweep-misordered
} -returnCodes error -match glob -result {ring edges out of order at*}

test sweep-short {a sweep that stops short of the top level fails} -setup {
    set folder [makeDirectory sweep-short]
    lassign [sweep_input 0.94] input stop
    sweep [file join $folder model_core.dat] $input $stop {0 0}
} -body {
    modelcore::sweep_curves [file join $folder model_core.dat] [levels] 0.85
} -cleanup {
    removeDirectory sweep-short
} -returnCodes error -match glob -result {the sweep has * and 0 above 0.9*}

test staircase-curves {settled levels give the ring curve and the offset at the centre} -setup {
    set folder [makeDirectory staircase]
    set saved [list $modelcore::settle $modelcore::dwell $modelcore::measured]
    set modelcore::settle 20e-9
    set modelcore::dwell 20e-9
    set modelcore::measured 12e-9
    set input [list t [format {
        set k [expr {min(20, max(0, int(floor(($t - %1$g) / %2$g))))}]
        return [expr {0.75 + 0.01 * $k}]
    } $modelcore::settle $modelcore::dwell]]
    set stop [expr {$modelcore::settle + 21 * $modelcore::dwell}]
    sweep [file join $folder model_core.dat] $input $stop {0.001 0.004} 1e-9 {0 0} "" 20e-12
} -body {
    set curves [modelcore::staircase_curves [file join $folder model_core.dat] [levels] 0.85]
    set worst 0.0
    foreach point [dict get $curves half points] {
        lassign $point volts hertz
        set worst [expr {max($worst, abs($hertz - [ring [expr {$volts + 0.004}]]))}]
    }
    list [format %.2f [expr {1e3 * [dict get $curves main offset]}]] [format %.2f [expr {1e3 * [dict get $curves half offset]}]] \
        [expr {$worst < 0.01e-2 * ([ring 0.95] - [ring 0.75])}]
} -cleanup {
    lassign $saved modelcore::settle modelcore::dwell modelcore::measured
    removeDirectory staircase
} -result {1.00 4.00 1}

test deck-core-schematic {the core's schematic joins a netlist of its cells} -setup {
    set folder [makeDirectory deck-cells]
    set netlist [makeFile ".subckt jiaro_buffer vdd vss inp fb vreg nbias\n.ends\n" cells.spice $folder]
} -body {
    modelcore::deck [file join $folder model_core.sp] header.spice $netlist [modelcore::sweep_input 0.72 0.99 0.85]
    set channel [open [file join $folder model_core.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {circuits/jiaro_core.sp} $text] [regexp {tran 10p 2.0\d*e-07} $text] [regexp {v\(ph_half13\)=0.72 v\(ph_half14\)=0\M} $text]
} -cleanup {
    removeDirectory deck-cells
} -result {1 1 1}

test deck-core-drawn {a netlist that holds jiaro_core is simulated alone} -setup {
    set folder [makeDirectory deck-core]
    set netlist [makeFile ".SUBCKT jiaro_core vdd vss\n.ends\n" cells.spice $folder]
} -body {
    modelcore::deck [file join $folder model_core.sp] header.spice $netlist [modelcore::sweep_input 0.72 0.99 0.85]
    set channel [open [file join $folder model_core.sp] r]
    set text [read $channel]
    close $channel
    regexp {circuits/jiaro_core.sp} $text
} -cleanup {
    removeDirectory deck-core
} -result 0

test read-missing {a missing waveform file fails} -body {
    modelcore::sweep_curves /nonexistent/model_core.dat [levels] 0.85
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a file without the ring phases fails} -setup {
    set folder [makeDirectory garbled]
    set channel [open [file join $folder model_core.dat] w]
    puts $channel "time v(vin) v(vreg_main)"
    puts $channel "0 0.75 0.75"
    puts $channel "1e-9 0.75 0.75"
    close $channel
} -body {
    modelcore::sweep_curves [file join $folder model_core.dat] [levels] 0.85
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*has no vector*}

cleanupTests
