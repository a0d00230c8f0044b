# Tests of the flow bench's report readers
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts flow.tcl]

set folder [makeDirectory flow_cases]

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# one path of report_checks as OpenSTA prints it
proc path {start end slack} {
    set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return [string map [list START $start END $end SLACK [format %.4f $slack] STATE $state] {Startpoint: START
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: END
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.6378    0.6378   clock network delay (propagated)
   0.4384    1.0762 ^ START/Q (sg13g2_dfrbpq_2)
             2.2360   data arrival time
-------------------------------------------------------------
             3.4077   data required time
            -2.2360   data arrival time
-------------------------------------------------------------
             SLACK   slack (STATE)


}]
}

test slack-known "slack and both ends of a single path" -body {
    flow::paths [write one.rpt [path a/b c/d -0.1234]]
} -result {{-0.1234 a/b c/d}}

test slack-worst-later "worst path found when it comes second" -body {
    lindex [flow::paths [write later.rpt "[path a b 0.5][path c d -1.126]"]] 0
} -result {-1.1260 c d}

test slack-worst-first "worst path found when it comes first" -body {
    lindex [flow::paths [write first.rpt "[path c d -1.126][path a b 0.5]"]] 0
} -result {-1.1260 c d}

test worst-over-reports "worst of two reports, in both orders" -body {
    set slow [write setup_slow.rpt [path a b 0.25]]
    set fast [write setup_fast.rpt [path c d 0.125]]
    list [flow::worst [list $slow $fast]] [flow::worst [list $fast $slow]]
} -result {{0.1250 c d setup_fast.rpt} {0.1250 c d setup_fast.rpt}}

test slack-no-paths "a report without paths fails" -body {
    flow::paths [write none.rpt "No paths found.\n"]
} -returnCodes error -match glob -result "*holds no timed path"

test slack-missing "a missing report fails" -body {
    flow::paths [file join $folder absent.rpt]
} -returnCodes error -match glob -result "*is missing"

test slack-garbled "a garbled slack line fails" -body {
    flow::paths [write garbled.rpt [string map {-0.2000 -0.2x00} [path a b -0.2]]]
} -returnCodes error -match glob -result "*unparsed slack line*"

test slack-cut "a path cut off before its slack fails" -body {
    set text [path a b 0.3]
    flow::paths [write cut.rpt [string range $text 0 [string first "data required" $text]]]
} -returnCodes error -match glob -result "*has no slack"

test slack-sign "a negative slack marked as met fails" -body {
    flow::paths [write sign.rpt [string map {VIOLATED MET} [path a b -0.3]]]
} -returnCodes error -match glob -result "*marked MET"

test route-clean "an empty router report counts zero" -body {
    flow::route_violations [write clean.drc ""]
} -result 0

test route-count "three violations counted" -body {
    set entry "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.2, 3.4 ) - ( 5.6, 7.8 ) on Layer Metal2\n"
    flow::route_violations [write three.drc [string repeat $entry 3]]
} -result 3

test route-garbled "a router report of something else fails" -body {
    flow::route_violations [write other.drc "Total wire length = 52247 um.\n"]
} -returnCodes error -match glob -result "*unparsed line*"

test route-missing "a missing router report fails" -body {
    flow::route_violations [file join $folder absent.drc]
} -returnCodes error -match glob -result "*is missing"

test derate-known "5 % early and late" -body {
    format %.2f [flow::derate_pct "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"]
} -result 5.00

test derate-weaker-late "the weaker side counts, late" -body {
    format %.2f [flow::derate_pct "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"]
} -result 2.00

test derate-weaker-early "the weaker side counts, early" -body {
    format %.2f [flow::derate_pct "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"]
} -result 3.00

test derate-weaker-nets "a weaker derate on nets alone counts" -body {
    format %.2f [flow::derate_pct [join {
        "set_timing_derate -early 0.9500" "set_timing_derate -late 1.0500"
        "set_timing_derate -net_delay -late 1.0100"} \n]]
} -result 1.00

test derate-missing "no late derate fails" -body {
    flow::derate_pct "set_timing_derate -early 0.9500\n"
} -returnCodes error -match glob -result "*no early and late derate"

test derate-garbled "an unreadable derate line fails" -body {
    flow::derate_pct "set_timing_derate -early 0.9500\nset_timing_derate -late \[expr 1.05\]\n"
} -returnCodes error -match glob -result "*unparsed derate line*"

test period-known "period of clk" -body {
    flow::period_ns "create_clock -name clk -period 3.1250 \[get_ports {clk}\]\n"
} -result 3.1250

test period-missing "no clock fails" -body {
    flow::period_ns "set_propagated_clock \[all_clocks\]\n"
} -returnCodes error -match glob -result "*does not define clk*"

test period-twice "clk defined twice fails" -body {
    flow::period_ns [string repeat "create_clock -name clk -period 3.1250 \[get_ports {clk}\]\n" 2]
} -returnCodes error -match glob -result "*does not define clk*"

test summary-known "summary values" -body {
    dict get [flow::summary [write design.txt "cells 2745\nantenna_nets 0\n"] {cells antenna_nets}] cells
} -result 2745

test summary-missing "a missing key fails" -body {
    flow::summary [write short.txt "cells 2745\n"] {cells antenna_nets}
} -returnCodes error -match glob -result "*has no antenna_nets"

test summary-garbled "a garbled line fails" -body {
    flow::summary [write bad.txt "cells=2745\n"] {cells}
} -returnCodes error -match glob -result "*unparsed line*"

cleanupTests
