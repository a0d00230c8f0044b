# Timing and antenna reports of the routed engine, one session with both corners
set results $::env(RESULTS_DIR)
set out $::env(JIARO_REPORTS)

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The committed SDC, with port delays against the routed tree
set ::clock_tree_built 1
read_sdc $::env(JIARO_SDC)
write_sdc $out/timed.sdc

foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        sta::redirect_file_begin $out/${check}_$corner.rpt
        report_checks -path_delay $side -corner $corner -group_path_count 10 \
            -endpoint_path_count 1 -digits 4
        sta::redirect_file_end
    }
}

sta::redirect_file_begin $out/unconstrained.rpt
check_setup -verbose -unconstrained_endpoints
sta::redirect_file_end

# size and antennas
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[string match CORE* [$master getType]] && [$master getType] ne "CORE_SPACER"} {
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set core [[ord::get_db_block] getCoreArea]
set antenna_nets [check_antennas -report_file $out/antenna.rpt]

set summary [open $out/design.txt w]
puts $summary "cells $cells"
puts $summary "cell_area_um2 [format %.0f [expr {$area / $micron / $micron}]]"
puts $summary "core_um [format %.1f [expr {[$core dx] / double($micron)}]] [format %.1f [expr {[$core dy] / double($micron)}]]"
puts $summary "antenna_nets $antenna_nets"
close $summary
