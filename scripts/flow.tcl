# Engine through the stock OpenROAD flow on ihp-sg13g2, flow bench
package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Paths of one report_checks report as {slack startpoint endpoint}, worst first.
proc flow::paths {path} {
    set paths {}
    set start ""
    set end ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Startpoint: (\S+)} $line -> name]} {
            if {$start ne ""} {
                error "$path: the path from $start has no slack"
            }
            set start $name
            set end ""
        } elseif {[regexp {^Endpoint: (\S+)} $line -> name]} {
            set end $name
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack state]} {
                error "$path: unparsed slack line '$line'"
            }
            if {$start eq "" || $end eq ""} {
                error "$path: a slack without its startpoint and endpoint"
            }
            if {($slack < 0) != ($state eq "VIOLATED")} {
                error "$path: slack $slack marked $state"
            }
            lappend paths [list $slack $start $end]
            set start ""
        }
    }
    if {$start ne ""} {
        error "$path: the path from $start has no slack"
    }
    if {![llength $paths]} {
        error "$path holds no timed path"
    }
    return [lsort -real -index 0 $paths]
}

# Worst path over several reports, as {slack startpoint endpoint report}.
proc flow::worst {reports} {
    set worst {}
    foreach path $reports {
        set found [lindex [paths $path] 0]
        if {![llength $worst] || [lindex $found 0] < [lindex $worst 0]} {
            set worst [concat $found [list [file tail $path]]]
        }
    }
    return $worst
}

# Detailed-routing violations in the router's report, one "violation type" entry each.
proc flow::route_violations {path} {
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {$count == 0 && [string trim $line] ne ""} {
            error "$path: unparsed line '$line' ahead of any violation"
        }
    }
    return $count
}

# The derate of the timed SDC in percent, the smaller of early and late. Every
# set_timing_derate line counts, so a weaker one on cells or nets alone shows.
proc flow::derate_pct {text} {
    set early {}
    set late {}
    foreach line [split $text \n] {
        if {![regexp {^\s*set_timing_derate\s} $line]} {
            continue
        }
        if {![regexp {\s-(early|late)\s+(\d+(?:\.\d+)?)\s*$} $line -> side factor]} {
            error "unparsed derate line '$line'"
        }
        if {$side eq "early"} {
            lappend early [expr {100.0 * (1.0 - $factor)}]
        } else {
            lappend late [expr {100.0 * ($factor - 1.0)}]
        }
    }
    if {![llength $early] || ![llength $late]} {
        error "the timed SDC sets no early and late derate"
    }
    return [tcl::mathfunc::min {*}$early {*}$late]
}

# The period of clock clk in the timed SDC.
proc flow::period_ns {text} {
    set periods [regexp -all -inline -line {^\s*create_clock\s+-name\s+clk\s+-period\s+(\S+)\s} $text]
    if {[llength $periods] != 2 || ![string is double -strict [lindex $periods 1]]} {
        error "the timed SDC does not define clk once with a period"
    }
    return [lindex $periods 1]
}

# {key value ...} of the design summary, every key required
proc flow::summary {path keys} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (.+)$} $line -> key value]} {
            error "$path: unparsed line '$line'"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path has no $key"
        }
    }
    return $values
}

proc flow::run {folder} {
    variable root
    set config [file join $root flow config.mk]
    set cores 1
    if {[info exists ::env(FLOW_CORES)]} {
        set cores $::env(FLOW_CORES)
        if {![string is integer -strict $cores] || $cores < 1} {
            error "FLOW_CORES '$cores' is not a count of cores"
        }
    }
    set make [list make --file=[file join $::env(FLOW_HOME) Makefile] --no-print-directory \
                  DESIGN_CONFIG=$config WORK_HOME=$folder NUM_CORES=$cores]

    # An outer make's flags would reach the flow's own sub-makes.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    set log [file join $folder flow.log]
    if {[catch {exec {*}$make finish >$log 2>@1}]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts [join [lrange $lines end-30 end] \n]
        error "the flow stopped, see $log"
    }

    set design [lindex [regexp -inline -line {^DESIGN_NAME: (\S+)} [exec {*}$make print-DESIGN_NAME]] 1]
    set place [file join $folder results ihp-sg13g2 $design base]
    set reports [file join $folder timing]
    file mkdir $reports
    foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
        set text [exec {*}$make print-$name]
        if {![regexp -line "^$name: (.+)$" $text -> files]} {
            error "the flow names no $name"
        }
        set ::env($name) [string trim $files]
    }
    set ::env(RESULTS_DIR) $place
    set ::env(JIARO_REPORTS) $reports
    set ::env(JIARO_SDC) [file join $root flow constraint.sdc]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow report.tcl] \
                    >[file join $reports report.log] 2>@1}]} {
        error "the timing session stopped, see [file join $reports report.log]"
    }
    return [list $place $reports [file join $folder reports ihp-sg13g2 $design base]]
}

proc flow::main {} {
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    lassign [run $folder] place reports flow_reports

    set setup [worst [glob -nocomplain [file join $reports setup_*.rpt]]]
    set hold [worst [glob -nocomplain [file join $reports hold_*.rpt]]]
    if {[llength $setup] != 4 || [llength $hold] != 4} {
        error "setup or hold reports missing in $reports"
    }
    set design [summary [file join $reports design.txt] {cells cell_area_um2 core_um antenna_nets}]
    set antenna [dict get $design antenna_nets]
    if {![string is integer -strict $antenna] || $antenna < 0} {
        error "antenna count '$antenna' is not a count"
    }
    set violations [expr {[route_violations [file join $flow_reports 5_route_drc.rpt]] + $antenna}]
    set timed [read_text [file join $reports timed.sdc]]

    lassign [dict get $design core_um] width height
    puts "cells: [dict get $design cells], [dict get $design cell_area_um2] um2 in a core of $width by $height um"
    foreach {check path} [list setup $setup hold $hold] {
        lassign $path slack start end report
        puts "worst $check: $start to $end, [format %.3f $slack] ns ([file rootname $report])"
    }
    puts "setup_slack_ns = [format %.4f [lindex $setup 0]]"
    puts "hold_slack_ns = [format %.4f [lindex $hold 0]]"
    puts "violations = $violations"
    puts "period_ns = [format %.4f [period_ns $timed]]"
    puts "derate_pct = [format %.2f [derate_pct $timed]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
