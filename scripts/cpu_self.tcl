# CPU time of this Tcl process and of the children it has waited for, for the README's table
package require Tcl 8.6

namespace eval cpuself {
    variable tick 100.0
    variable started [clock milliseconds]
}

# Fields 14 to 17 of /proc/self/stat are utime, stime, cutime and cstime in clock ticks. The
# process name in field 2 may hold spaces, so the fields are counted after its closing bracket.
proc cpuself::fields {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "$path has no process name"
    }
    set name [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    return [list $name [string trim [string range $text [expr {$close + 1}] end]]]
}

proc cpuself::seconds {{path /proc/self/stat}} {
    variable tick
    lassign [cpuself::fields $path] name fields
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "$path is too short"
    }
    foreach value $times {
        if {![string is entier -strict $value]} {
            error "$path holds '$value' where a tick count belongs"
        }
    }
    return [expr {[tcl::mathop::+ {*}$times] / $tick}]
}

# The line that scripts/cpu_table.tcl reads from a command bench's log.
proc cpuself::report {} {
    variable started
    puts [format "command CPU time (seconds) = %.1f" [cpuself::seconds]]
    puts [format "command elapsed time (seconds) = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# User and system time of the nearest ancestor called name, from its own /proc entry. A deck
# runs this through ngspice's shell command as its last step, so the simulator is still alive
# and its own times (utime and stime, without children) hold the whole simulation.
proc cpuself::ancestor {name {proc /proc}} {
    variable tick
    set pid [pid]
    for {set depth 0} {$depth < 16} {incr depth} {
        lassign [cpuself::fields [file join $proc $pid stat]] found fields
        if {$found eq $name && $pid != [pid]} {
            set times [lrange $fields 11 12]
            foreach value $times {
                if {![string is entier -strict $value]} {
                    error "process $pid holds '$value' where a tick count belongs"
                }
            }
            return [expr {[tcl::mathop::+ {*}$times] / $tick}]
        }
        set pid [lindex $fields 1]
        if {![string is entier -strict $pid] || $pid <= 1} {
            break
        }
    }
    error "no ancestor process called $name"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "ngspice"} {
        puts stderr "usage: tclsh cpu_self.tcl ngspice (from a deck's shell command)"
        exit 2
    }
    puts [format "ngspice CPU time (seconds) = %.2f" [cpuself::ancestor ngspice]]
}
