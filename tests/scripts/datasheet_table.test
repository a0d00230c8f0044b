# Tests of the datasheet's table of rows
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts datasheet_table.tcl]

proc write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set limits [makeFile {} limits.toml]
write $limits {
    {[[corner]]} {name = "tt"}
    {[[spec]]} {name = "gain"} {figure = "ac.gain_db"} {min = 50} {unit = "dB"}
    {[[spec]]} {name = "noise"} {figure = "ac.noise_uv"} {max = 20} {unit = "uV"} {stretch = true}
}

test rows-read {limits and stretch read from spec tables only} -body {
    set rows [sheet::rows $limits]
    list [dict keys $rows] [dict get $rows gain min] [dict get $rows noise max] [dict get $rows noise stretch]
} -result {{gain noise} 50 20 1}

foreach {order lines expected} {
    rising {"gain,tt vin=0.75,61,dB,extracted" "gain,tt vin=0.95,55,dB,extracted"} 55
    falling {"gain,tt vin=0.95,55,dB,extracted" "gain,tt vin=0.75,61,dB,extracted"} 55
} {
    test worst-$order "the lower of two values of a min row, in $order order" -setup {
        set csv [makeFile {} values-$order.csv]
        write $csv [list row,where,value,unit,netlist {*}$lines]
    } -body {
        lindex [dict get [sheet::values $csv [sheet::rows $limits]] gain tt] 0
    } -result $expected
}

test worst-max {the higher of two values of a max row} -setup {
    set csv [makeFile {} values-max.csv]
    write $csv {row,where,value,unit,netlist "noise,slow sample 1,12,uV,schematic" "noise,slow sample 2,18,uV,schematic"}
} -body {
    lindex [dict get [sheet::values $csv [sheet::rows $limits]] noise slow] 0
} -result 18

test margin-missed {a missed row gives a negative margin} -body {
    sheet::margin [dict get [sheet::rows $limits] gain] {tt {45 extracted} slow {60 extracted}}
} -result -5

test garbled-value {a row without a number fails} -setup {
    set csv [makeFile {} values-garbled.csv]
    write $csv {row,where,value,unit,netlist "gain,tt,n/a,dB,extracted"}
} -body {
    sheet::values $csv [sheet::rows $limits]
} -returnCodes error -match glob -result {*no number*}

test wrong-header {a file that is not signoff's fails} -setup {
    set csv [makeFile {} values-header.csv]
    write $csv {a,b "gain,tt,50,dB,extracted"}
} -body {
    sheet::values $csv [sheet::rows $limits]
} -returnCodes error -match glob -result {*header*}

test missing-file {a missing values file fails} -body {
    sheet::values [file join [temporaryDirectory] absent.csv] [sheet::rows $limits]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
