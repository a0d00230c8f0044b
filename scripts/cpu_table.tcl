# CPU time of every simulation that a signoff run left, from ngspice's "rusage time" lines and
# from the line that a command bench prints for itself and all it ran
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

# Seconds of analysis that a log reports, summed over its analyses, or "" where it reports none.
proc cputable::seconds {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total ""
    foreach {line value} [regexp -all -inline -line {^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$} $text] {
        if {$total eq ""} {
            set total 0.0
        }
        set total [expr {$total + $value}]
    }
    return $total
}

# Seconds that a command bench's log reports for the whole command, or "".
proc cputable::command_seconds {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^command CPU time \(seconds\) = ([0-9.]+)\s*$} $text -> value]} {
        return $value
    }
    return ""
}

# {run seconds} for every log below root that reports its time, the run named by its folder. A
# command bench's own total already holds the simulations it ran, so their logs are left out.
proc cputable::collect {root} {
    set rows {}
    set commands {}
    foreach path [cputable::logs $root] {
        if {[file tail $path] eq "command.log"} {
            set seconds [cputable::command_seconds $path]
            if {$seconds ne ""} {
                set run [file dirname [string range $path [string length $root]+1 end]]
                dict set commands [file dirname $path] 1
                lappend rows [list $run $seconds]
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
            lappend rows [list $run $seconds]
        }
    }
    return [lsort -index 0 $rows]
}

proc cputable::table {rows} {
    set lines [list "| Run | CPU s |" "|---|---|"]
    set total 0.0
    foreach row $rows {
        lassign $row run seconds
        lappend lines [format "| %s | %.0f |" $run $seconds]
        set total [expr {$total + $seconds}]
    }
    lappend lines [format "| total, %d runs | %.0f (%.1f min) |" [llength $rows] $total [expr {$total / 60}]]
    return [join $lines \n]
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
    puts [cputable::table $rows]
}
