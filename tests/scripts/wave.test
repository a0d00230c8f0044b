# Tests of the waveform reader
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts wave.tcl]

proc record {name lines} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test read-plain {columns by name} -body {
    dict get [wave::read [record plain.dat {"time a" "0 1" "1e-9 2.5"}] {time a}] a
} -result {1 2.5}

test read-nan {a diverged node written as nan is not a number} -body {
    wave::read [record nan.dat {"time a" "0 1" "1e-9 nan"}]
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-infinite {an infinite value is not a number} -body {
    wave::read [record inf.dat {"time a" "0 1" "1e-9 -inf"}]
} -returnCodes error -match glob -result {*'-inf' is not a number}

cleanupTests
