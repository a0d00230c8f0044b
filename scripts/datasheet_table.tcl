# Datasheet table of every row at each corner, from signoff's values.csv and the rows' limits
package require Tcl 8.6

namespace eval sheet {
    variable corners {tt slow fast}
}

proc sheet::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a configuration or limits file: name -> {figure min max stretch about}. Only the
# [[spec]] tables are read, and only their plain keys.
proc sheet::rows {path} {
    set rows {}
    set current ""
    foreach line [split [sheet::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                dict set rows [dict get $current name] $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create min "" max "" stretch 0] : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            name - figure - about - unit {
                if {![regexp {^"([^"]*)"} $value -> text]} {
                    error "$path: $key is not a string: $value"
                }
                dict set current $key $text
            }
            min - max {
                if {![string is double -strict $value]} {
                    error "$path: $key is not a number: $value"
                }
                dict set current $key $value
            }
            stretch {
                dict set current stretch [expr {$value eq "true"}]
            }
        }
    }
    if {$current ne ""} {
        dict set rows [dict get $current name] $current
    }
    return $rows
}

# Values of a run: row -> corner -> {value netlist}, the worst kept where a corner has several
# (inputs or mismatch samples). lower says whether a lower value is worse.
proc sheet::values {path rows} {
    set lines [split [string trim [sheet::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with signoff's header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $row at $where has no number"
        }
        set corner [lindex [split $where " _"] 0]
        set lower [expr {[dict get $rows $row min] ne ""}]
        if {[dict exists $found $row $corner]} {
            set old [lindex [dict get $found $row $corner] 0]
            if {($lower && $value >= $old) || (!$lower && $value <= $old)} {
                continue
            }
        }
        dict set found $row $corner [list $value $netlist]
    }
    return $found
}

proc sheet::limit {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

# Distance from the limit on the worst corner; negative where missed.
proc sheet::margin {row values} {
    set worst ""
    dict for {corner entry} $values {
        set value [lindex $entry 0]
        foreach {key sign} {min 1 max -1} {
            set bound [dict get $row $key]
            if {$bound ne ""} {
                set margin [expr {$sign * ($value - $bound)}]
                if {$worst eq "" || $margin < $worst} {
                    set worst $margin
                }
            }
        }
    }
    if {$worst ne "" && $worst == 0} {
        set worst 0
    }
    return $worst
}

proc sheet::source {row netlist} {
    switch -glob -- [dict get $row figure] {
        model.* {return "model, curve from the extracted core"}
        rtl.* {return "RTL simulation"}
        flow.* {return "OpenROAD flow"}
        default {
            # signoff names a run on the configured extraction "configured", and one that also
            # takes schematic cells (latches, divider) "schematic"
            return [dict get {configured "extracted core" schematic "schematic cells, extracted core where used"} $netlist]
        }
    }
}

# Cells of every row that the run measured: {name limit tt slow fast margin from}.
proc sheet::cells {rows values} {
    variable corners
    set table {}
    foreach name [dict keys $rows] {
        set row [dict get $rows $name]
        if {![dict exists $values $name]} {
            continue
        }
        set found [dict get $values $name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set label $name
        if {[dict get $row stretch]} {
            append label " (stretch)"
        }
        set cells [list $label "[sheet::limit $row]$unit"]
        set netlist ""
        foreach corner $corners {
            if {[dict exists $found $corner]} {
                lassign [dict get $found $corner] value netlist
                lappend cells [format %.4g $value]
            } else {
                lappend cells ""
            }
        }
        lappend cells [format %.4g [sheet::margin $row $found]] [sheet::source $row $netlist]
        lappend table $cells
    }
    return $table
}

proc sheet::table {rows values format} {
    set header {Row Limit tt slow fast Margin From}
    set lines {}
    if {$format eq "rst"} {
        lappend lines ".. list-table::" "   :header-rows: 1" ""
        foreach cells [list $header {*}[sheet::cells $rows $values]] {
            lappend lines "   * - [lindex $cells 0]"
            foreach cell [lrange $cells 1 end] {
                lappend lines [string trimright "     - $cell"]
            }
        }
    } else {
        lappend lines "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
        foreach cells [sheet::cells $rows $values] {
            lappend lines "| [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

proc sheet::main {arguments} {
    set rows {}
    set files {}
    set format rst
    if {[lindex $arguments 0] in {--rst --markdown}} {
        set format [string range [lindex $arguments 0] 2 end]
        set arguments [lrange $arguments 1 end]
    }
    foreach path $arguments {
        if {[string match *.toml $path]} {
            set rows [dict merge $rows [sheet::rows $path]]
        } else {
            lappend files $path
        }
    }
    if {![llength $files] || ![dict size $rows]} {
        error "usage: tclsh datasheet_table.tcl ?--rst|--markdown? LIMITS.toml... VALUES.csv..."
    }
    set values {}
    foreach path $files {
        set values [dict merge $values [sheet::values $path $rows]]
    }
    puts [sheet::table $rows $values $format]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
