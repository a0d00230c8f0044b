# Tests of the finger merge on a hand-made extraction
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. scripts merge_fingers.tcl]
source $script

set file [open [file join $here .. cases merge_fingers.spice]]
set case [read $file]
close $file

# merged device lines as dicts keyed by their first finger's name
proc devices {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set device [merge::transistor $line]
        if {$device ne ""} {
            dict set found [dict get $device name] $device
        }
    }
    return $found
}

# diffusion area and perimeter that a merged device puts on one net
proc on_net {device net} {
    lassign [dict get $device nodes] drain gate source
    set parameters [dict get $device parameters]
    set pick [expr {$drain eq $net ? {ad pd} : {as ps}}]
    lmap key $pick {format %.4g [merge::value [dict get $parameters $key]]}
}

test value-1 {suffixes scale} -body {
    lmap text {1.5f 2u 3meg 0.13u 4.16m 2e-6 7} {format %.4g [merge::value $text]}
} -result {1.5e-15 2e-06 3e+06 1.3e-07 0.00416 2e-06 7}

test value-2 {a word is no number} -body {
    merge::value abc
} -returnCodes error -result {not a number: abc}

test counts {seven fingers give three devices and drop the dummy} -body {
    lrange [merge::netlist $case] 1 end
} -result {7 3 1}

test nmos {three fingers add up whichever way round} -body {
    set nmos [dict get [devices [lindex [merge::netlist $case] 0]] X0]
    set parameters [dict get $nmos parameters]
    list [dict get $nmos nodes] [dict get $parameters ng] [format %.4g [dict get $parameters w]] \
        [on_net $nmos d1] [on_net $nmos s1]
} -result {{d1 g1 s1 vss} 3 6e-06 {1.5e-12 9e-06} {2e-12 1.15e-05}}

test length {a finger of another length stays apart} -body {
    set longer [dict get [devices [lindex [merge::netlist $case] 0]] X3]
    list [dict get $longer parameters ng] [format %.4g [dict get $longer parameters w]]
} -result {1 1e-06}

test order {reversed fingers put the same area on each net} -body {
    set lines [merge::lines $case]
    set devices [lsearch -all -inline -regexp $lines {^X[0-6] }]
    set others [lsearch -all -inline -not -regexp $lines {^X[0-6] }]
    set reversed [join [concat [lrange $others 0 2] [lreverse $devices] [lrange $others 3 end]] \n]
    set forward [devices [lindex [merge::netlist $case] 0]]
    set backward [devices [lindex [merge::netlist $reversed] 0]]
    list [on_net [dict get $forward X5] d1] [on_net [dict get $backward X6] d1] \
        [on_net [dict get $forward X5] vdd] [on_net [dict get $backward X6] vdd]
} -result {{8e-13 5e-06} {8e-13 5e-06} {6e-13 4e-06} {6e-13 4e-06}}

test dummy {the shorted dummy is gone} -body {
    dict exists [devices [lindex [merge::netlist $case] 0]] X4
} -result 0

test capacitors {every capacitor and the subcircuit lines stay} -body {
    set merged [split [lindex [merge::netlist $case] 0] \n]
    lsearch -all -inline -regexp $merged {^(C|X7|\.subckt|\.ends)}
} -result {{.subckt pair d1 g1 s1 vss vdd} {X7 d1 vss cap_cmim l=4u w=4u} {C0 d1 vss 1.5f} {C1 g1 s1 0.2f} {.ends pair}}

test garbled-1 {a transistor without w fails} -body {
    merge::netlist "X0 d g s b sg13_lv_nmos l=1u ad=1p"
} -returnCodes error -match glob -result {transistor without w:*}

test garbled-2 {a transistor with a node missing fails} -body {
    merge::netlist "X0 d g s sg13_lv_nmos w=1u l=1u"
} -returnCodes error -match glob -result {transistor with 4 nodes:*}

test missing {a missing file fails the script} -body {
    exec [info nameofexecutable] $script [file join $here no_such.spice] [file join $here out.spice]
} -returnCodes error -match glob -result {*merge_fingers:*no_such.spice*}

test empty {a netlist with no transistor fails the script} -setup {
    set empty [file join [temporaryDirectory] empty.spice]
    makeFile "* nothing\nC0 a b 1f\n" $empty
} -body {
    exec [info nameofexecutable] $script $empty [file join [temporaryDirectory] merged.spice]
} -cleanup {
    removeFile $empty
} -returnCodes error -match glob -result {*holds no transistor*}

cleanupTests
