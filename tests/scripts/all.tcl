# Runs every script test file and closes with one line of totals
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        set output $::errorInfo
    }
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            lappend broken "$name skipped $skip"
        }
    } else {
        lappend broken "$name printed no totals"
    }
}
foreach line $broken {
    puts "broken: $line"
}
puts "scripts: $passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
