# Table of the crossed-corner runs: figures per crossing, then CPU seconds per run
package require Tcl 8.6

namespace eval crossed {}

proc crossed::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Corner names of a configuration, in file order.
proc crossed::corners {config} {
    set names {}
    set inCorner 0
    foreach line [split [crossed::slurp $config] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inCorner [expr {$line eq {[[corner]]}}]
        } elseif {$inCorner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# One run, named bench-corner or bench-corner-vin: {state figures seconds clock}, where figures maps
# each printed name to the list of its values and state is ok, failed or not run. seconds is
# ngspice's own CPU time where the deck prints it (clock cpu), else its analysis time (clock
# elapsed), which counts waiting on a busy machine too.
proc crossed::run {folder name} {
    lassign [split $name -] bench corner vin
    set out [file join $folder $name.out]
    if {![file exists $out]} {
        return [list "not run" {} "" ""]
    }
    set point [expr {$vin eq "" ? $corner : "${corner}_vin_$vin"}]
    set base [file join $folder $name spec $bench $point]
    set seconds ""
    set clock ""
    if {[file exists [file join $base run.log]]} {
        set log [crossed::slurp [file join $base run.log]]
        if {[regexp {ngspice CPU time \(seconds\) = ([0-9.]+)} $log -> seconds]} {
            set clock cpu
        } elseif {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> seconds]} {
            set clock elapsed
        }
    }
    if {![regexp {rc=(\d+)\s*$} [crossed::slurp $out] -> code] || $code != 0} {
        return [list failed {} $seconds $clock]
    }
    set figures {}
    if {[file exists [file join $base post.log]]} {
        foreach line [split [crossed::slurp [file join $base post.log]] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $line -> figure value]} {
                dict lappend figures $figure $value
            }
        }
    }
    if {![dict size $figures] || $seconds eq ""} {
        return [list failed $figures $seconds $clock]
    }
    return [list ok $figures $seconds $clock]
}

# A figure's values at one crossing (both channels, say): one value, or their range.
proc crossed::cell {values} {
    set least [format %.3g [tcl::mathfunc::min {*}$values]]
    set greatest [format %.3g [tcl::mathfunc::max {*}$values]]
    return [expr {$least eq $greatest ? $least : "$least to $greatest"}]
}

proc crossed::table {folder config runs} {
    set corners [crossed::corners $config]
    set lines {}
    set order {}
    set broken 0
    set total 0.0
    set elapsed 0.0
    set timing {}
    set cells {}
    foreach name $runs {
        lassign [split $name -] bench corner vin
        lassign [crossed::run $folder $name] state figures seconds clock
        set key [expr {$vin eq "" ? $bench : "$bench, vin $vin"}]
        if {$state ne "ok"} {
            incr broken
            dict set cells $key * $corner $state
            if {[lsearch -exact $order $key] < 0} {
                lappend order $key
            }
        }
        dict for {figure values} $figures {
            set row "$key\t$figure"
            if {[lsearch -exact $order $row] < 0} {
                lappend order $row
            }
            dict set cells $row $corner [crossed::cell $values]
        }
        if {$clock eq "cpu"} {
            set total [expr {$total + $seconds}]
            lappend timing [format "| %s | %.0f |" $name $seconds]
        } elseif {$clock eq "elapsed"} {
            set elapsed [expr {$elapsed + $seconds}]
            lappend timing [format "| %s | %.0f elapsed |" $name $seconds]
        }
    }

    lappend lines "| Bench | Figure | [join $corners { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]"
    foreach row $order {
        if {[string first \t $row] < 0} {
            continue
        }
        lassign [split $row \t] key figure
        set entries {}
        foreach corner $corners {
            if {[dict exists $cells $key * $corner]} {
                lappend entries [dict get $cells $key * $corner]
            } elseif {[dict exists $cells $row $corner]} {
                lappend entries [dict get $cells $row $corner]
            } else {
                lappend entries "not run"
            }
        }
        lappend lines "| $key | $figure | [join $entries { | }] |"
    }
    foreach row $order {
        if {[string first \t $row] < 0 && ![llength [lsearch -all -inline -glob $order "$row\t*"]]} {
            set entries [lmap corner $corners {
                expr {[dict exists $cells $row * $corner] ? [dict get $cells $row * $corner] : "not run"}
            }]
            lappend lines "| $row | (none) | [join $entries { | }] |"
        }
    }
    lappend lines ""
    lappend lines "| Run | CPU seconds |"
    lappend lines "|---|---|"
    lappend lines {*}$timing
    lappend lines [format "| total | %.0f |" $total]
    if {$elapsed > 0} {
        lappend lines [format "| total of runs with no CPU figure | %.0f elapsed |" $elapsed]
    }
    return [list [join $lines \n] $broken]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: table.tcl FOLDER CONFIG RUN..."
        exit 2
    }
    set runs [lassign $argv folder config]
    if {[catch {crossed::table $folder $config $runs} result]} {
        puts stderr "crossed table: $result"
        exit 1
    }
    lassign $result text broken
    puts $text
    if {$broken} {
        puts stderr "crossed table: $broken runs failed or did not run"
        exit 1
    }
}
