# Merges Magic's per-finger transistors into one device per set of parallel fingers
package require Tcl 8.6

namespace eval merge {}

# SPICE number with an optional scale suffix
proc merge::value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Joins continuation lines
proc merge::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# A transistor line as a dict, or "" for any other line
proc merge::transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ni {X M}} {return ""}
    set nodes {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key number
            dict set parameters [string tolower $key] $number
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    if {![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {return ""}
    if {[llength $nodes] != 5} {error "transistor with [llength $nodes] nodes: $line"}
    foreach key {w l} {
        if {![dict exists $parameters $key]} {error "transistor without $key: $line"}
    }
    return [dict create name [lindex $words 0] model $model nodes [lrange $nodes 0 3] parameters $parameters]
}

# Merged netlist text. Fingers merge when model, gate, bulk, l and the pair of
# diffusion nets agree. Areas and perimeters add up on the net they sit on, so
# fingers drawn in either orientation merge alike. Dummies with drain, gate and
# source on one net are dropped.
proc merge::netlist {text} {
    set order {}
    set groups [dict create]
    set dropped 0
    set fingers 0
    foreach line [merge::lines $text] {
        set device [merge::transistor $line]
        if {$device eq ""} {
            lappend order [list line $line]
            continue
        }
        incr fingers
        lassign [dict get $device nodes] drain gate source bulk
        if {$drain eq $gate && $gate eq $source} {
            incr dropped
            continue
        }
        set parameters [dict get $device parameters]
        set l [merge::value [dict get $parameters l]]
        set key [list [dict get $device model] $gate $bulk [format %.4g $l] [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
            dict set groups $key [dict create first $device count 0 w 0.0 area {} perimeter {}]
        }
        set group [dict get $groups $key]
        set ng [expr {[dict exists $parameters ng] ? int([merge::value [dict get $parameters ng]]) : 1}]
        dict incr group count $ng
        dict set group w [expr {[dict get $group w] + [merge::value [dict get $parameters w]]}]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            foreach {field parameter} [list area $area perimeter $perimeter] {
                set sum [expr {[dict exists $parameters $parameter] ? [merge::value [dict get $parameters $parameter]] : 0.0}]
                set totals [dict get $group $field]
                dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $sum}]
                dict set group $field $totals
            }
        }
        dict set groups $key $group
    }

    set out {}
    foreach item $order {
        lassign $item kind what
        if {$kind eq "line"} {
            lappend out $what
            continue
        }
        set group [dict get $groups $what]
        set first [dict get $group first]
        lassign [dict get $first nodes] drain gate source bulk
        set parameters [dict get $first parameters]
        dict set parameters w [format %.6g [dict get $group w]]
        dict set parameters ng [dict get $group count]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            dict set parameters $area [format %.6g [dict get $group area $net]]
            dict set parameters $perimeter [format %.6g [dict get $group perimeter $net]]
        }
        if {$drain eq $source} {
            # both diffusions on one net carry its total once
            dict set parameters as 0
            dict set parameters ps 0
        }
        set words [list [dict get $first name] $drain $gate $source $bulk [dict get $first model]]
        dict for {key number} $parameters {lappend words $key=$number}
        lappend out [join $words]
    }
    set devices [expr {[dict size $groups]}]
    return [list [join $out \n] $fingers $devices $dropped]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 2} {error "usage: tclsh merge_fingers.tcl EXTRACTED.spice MERGED.spice"}
        lassign $argv source target
        set file [open $source]
        set text [read $file]
        close $file
        lassign [merge::netlist $text] merged fingers devices dropped
        if {$fingers == 0} {error "$source holds no transistor"}
        set file [open $target w]
        puts $file "* Parallel fingers merged by scripts/merge_fingers.tcl from $source"
        puts -nonewline $file $merged
        close $file
        puts "merge_fingers: $fingers transistors, $devices devices, $dropped dummies dropped"
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
