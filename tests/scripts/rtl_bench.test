# Tests of the rtl bench's reading of its logs
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts rtl_bench.tcl]

proc bench_log {{cases {}} {passes 3} {fails 2} {closing {}}} {
    if {$cases eq ""} {
        set cases $rtlbench::cases
    }
    set lines {}
    foreach name $cases {
        lappend lines "case $name"
    }
    for {set k 0} {$k < $passes} {incr k} {
        lappend lines "PASS  check $k: fine"
    }
    for {set k 0} {$k < $fails} {incr k} {
        lappend lines "FAIL  check $k: off by 3 LSB"
    }
    if {$closing eq ""} {
        set closing "$passes passed, $fails failed"
    }
    lappend lines $closing "- Verilator: cpu 26.5 s on 1 threads"
    return [join $lines \n]
}

proc reference_log {counts {total {}}} {
    set lines {}
    set sum 0
    foreach name $rtlbench::cases count $counts {
        if {$name ne "" && $count ne ""} {
            lappend lines "$name: 1000 words, $count mismatches"
            incr sum $count
        }
    }
    if {$total eq ""} {
        set total $sum
    }
    lappend lines "reference_mismatches = $total"
    return [join $lines \n]
}

test failures-count {failed checks of a complete log} -body {
    rtlbench::failures [bench_log]
} -result 2

test failures-none {a clean log gives zero} -body {
    rtlbench::failures [bench_log {} 5 0]
} -result 0

test failures-no-closing {a log that stops before its closing count fails} -body {
    rtlbench::failures [bench_log {} 3 0 "case known_curve"]
} -returnCodes error -match glob -result {*no closing count*}

test failures-disagree {a closing count that disagrees with the lines fails} -body {
    rtlbench::failures [bench_log {} 3 2 "5 passed, 0 failed"]
} -returnCodes error -match glob -result {*counts 5 passed*}

test failures-missing-case {a bench that skipped a case fails} -body {
    rtlbench::failures [bench_log [lrange $rtlbench::cases 0 end-1]]
} -returnCodes error -match glob -result {*ran the cases*}

test mismatches-sum {the total of every case} -body {
    rtlbench::mismatches [reference_log {0 0 4 0 0 0 1 0 0}]
} -result 5

test mismatches-missing-case {a case left out of the comparison fails} -body {
    rtlbench::mismatches [reference_log {0 0 0 0 0 0 0 0}]
} -returnCodes error -match glob -result {*compared the cases*}

test mismatches-bad-total {a total that disagrees with the cases fails} -body {
    rtlbench::mismatches [reference_log {0 0 0 0 0 0 0 0 3} 0]
} -returnCodes error -match glob -result {*no total*}

test unknowns-count {the reset test's count} -body {
    rtlbench::unknowns "97613 falling edges watched\nunknown output bits = 7\n"
} -result 7

test unknowns-missing {a reset log without the count fails} -body {
    rtlbench::unknowns "97613 falling edges watched\n"
} -returnCodes error -match glob -result {*no count*}

test run-failing-program {a program that exits non-zero is an error} -setup {
    set folder [makeDirectory rtl-run]
} -body {
    rtlbench::run [file join $folder out.log] sh -c "echo partial; exit 3"
} -cleanup {
    removeDirectory rtl-run
} -returnCodes error -match glob -result {sh failed*partial*}

cleanupTests
