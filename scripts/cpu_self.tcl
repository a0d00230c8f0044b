# CPU time of this Tcl process and of the children it has waited for, for the README's table
package require Tcl 8.6

namespace eval cpuself {
    variable tick 100.0
}

# Fields 14 to 17 of /proc/self/stat are utime, stime, cutime and cstime in clock ticks. The
# process name in field 2 may hold spaces, so the fields are counted after its closing bracket.
proc cpuself::seconds {{path /proc/self/stat}} {
    variable tick
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set close [string last ")" $text]
    if {$close < 0} {
        error "$path has no process name"
    }
    set fields [string trim [string range $text [expr {$close + 1}] end]]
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
    puts [format "command CPU time (seconds) = %.1f" [cpuself::seconds]]
}
