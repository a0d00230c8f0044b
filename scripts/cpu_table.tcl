# CPU time of every simulation that a signoff run left, from the line that each deck and each
# command bench prints for itself and all it ran, with the elapsed time beside it
package require Tcl 8.6

namespace eval cputable {}

# Log files below a folder, depth first.
proc cputable::logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[cputable::logs $path]
        } elseif {[string match *.log $path]} {
            lappend found $path
        }
    }
    return $found
}

# Seconds that a log reports on lines "LABEL (seconds) = number", summed, or "" where it has none.
proc cputable::sum {text label} {
    set total ""
    set pattern "^[string map {( \\( ) \\)} $label] \\(seconds\\) = (\[-+0-9.eE\]+)\\s*\$"
    foreach {line value} [regexp -all -inline -line $pattern $text] {
        if {$total eq ""} {
            set total 0.0
        }
        set total [expr {$total + $value}]
    }
    return $total
}

proc cputable::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# {cpu elapsed} of a deck's log: ngspice's own user and system time, which the deck prints
# through scripts/cpu_self.tcl, and its "Total analysis time", which is elapsed time. Either is
# "" where the log lacks it; a log with neither gives "".
proc cputable::seconds {path} {
    set text [cputable::text $path]
    set cpu [cputable::sum $text "ngspice CPU time"]
    set elapsed [cputable::sum $text "Total analysis time"]
    if {$cpu eq "" && $elapsed eq ""} {
        return ""
    }
    return [list $cpu $elapsed]
}

# {cpu elapsed} that a command bench's log reports for the whole command, or "".
proc cputable::command_seconds {path} {
    set text [cputable::text $path]
    set cpu [cputable::sum $text "command CPU time"]
    if {$cpu eq ""} {
        return ""
    }
    return [list $cpu [cputable::sum $text "command elapsed time"]]
}

# {run cpu elapsed} for every log below root that reports its time, the run named by its folder.
# A command bench's own total already holds the simulations it ran, so their logs are left out.
proc cputable::collect {root} {
    set rows {}
    set commands {}
    foreach path [cputable::logs $root] {
        if {[file tail $path] eq "command.log"} {
            set seconds [cputable::command_seconds $path]
            if {$seconds ne ""} {
                set run [file dirname [string range $path [string length $root]+1 end]]
                dict set commands [file dirname $path] 1
                lappend rows [list $run {*}$seconds]
            }
        }
    }
    foreach path [cputable::logs $root] {
        if {[dict exists $commands [file dirname $path]]} {
            continue
        }
        set seconds [cputable::seconds $path]
        if {$seconds ne ""} {
            set run [file dirname [string range $path [string length $root]+1 end]]
            if {[file tail $path] ni {run.log}} {
                append run /[file rootname [file tail $path]]
            }
            lappend rows [list $run {*}$seconds]
        }
    }
    return [lsort -index 0 $rows]
}

# The table, and the runs whose CPU time is missing, which the total leaves out and names.
proc cputable::table {rows} {
    set lines [list "| Run | CPU s | elapsed s |" "|---|---|---|"]
    set total 0.0
    set elapsedTotal 0.0
    set missing {}
    foreach row $rows {
        lassign $row run cpu elapsed
        if {$cpu eq ""} {
            lappend missing $run
            set shown "not reported"
        } else {
            set shown [format %.0f $cpu]
            set total [expr {$total + $cpu}]
        }
        if {$elapsed eq ""} {
            set elapsedShown "not reported"
        } else {
            set elapsedShown [format %.0f $elapsed]
            set elapsedTotal [expr {$elapsedTotal + $elapsed}]
        }
        lappend lines "| $run | $shown | $elapsedShown |"
    }
    lappend lines [format "| total, %d runs | %.0f (%.1f min) | %.0f |" [llength $rows] $total [expr {$total / 60}] $elapsedTotal]
    return [list [join $lines \n] $missing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
        puts stderr "usage: tclsh cpu_table.tcl FOLDER (a signoff run's output)"
        exit 2
    }
    set rows [cputable::collect [file normalize [lindex $argv 0]]]
    if {![llength $rows]} {
        puts stderr "no simulation log below [lindex $argv 0] reports its CPU time"
        exit 1
    }
    lassign [cputable::table $rows] table missing
    puts $table
    if {[llength $missing]} {
        puts stderr "no CPU time in the log of: [join $missing {, }]"
        exit 1
    }
}
