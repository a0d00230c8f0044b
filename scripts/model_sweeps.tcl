# SNDR and THD of the channel models with the engine against input level and tone frequency
package require Tcl 8.6

namespace eval sweeps {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable words [expr {1 << 19}]
    variable record [expr {1 << 16}]
    variable band 8192

    # Levels are calibrated at -3 dBFS, then the tone moves to the level at word 2^18 and the
    # last 2^16 words are read. Each frequency is calibrated and read at its own bin, odd so
    # that every 2^16-word window is coherent.
    variable levels {-1 -3 -6 -12 -20 -30 -40}
    variable bins {327 819 1637 2457 3277 4091}
}

proc sweeps::run {harness parameters folder name amplitude bin final} {
    variable words
    variable record
    variable band
    set output [file join $folder $name.words]
    set arguments [list +mode=tone +channel_params=$parameters +amplitude=$amplitude +bin=$bin +out=$output \
                       +reads=[file join $folder $name.reads]]
    if {$final ne ""} {
        lappend arguments +amplitude_final=$final +switch_word=[expr {$words / 2}]
    }
    exec $harness {*}$arguments > [file join $folder $name.log] 2>@1

    # the last record alone, for the spectrum
    set channel [open $output r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $words} {
        error "$name gave [llength $lines] words, not $words"
    }
    set last [file join $folder $name.last]
    set channel [open $last w]
    puts $channel [join [lrange $lines end-[expr {$record - 1}] end] \n]
    close $channel
    set text [exec python3 [file join [file dirname [info script]] spectrum.py] $last --bin $bin --band $band --in-band]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    foreach key {harmonics thd_db sndr_db} {
        if {![dict exists $result $key]} {
            error "the spectrum of $name gave no $key"
        }
    }
    return $result
}

proc sweeps::main {parameters folder} {
    variable root
    variable levels
    variable bins
    set harness [file join $root build model harness jiaro_model_tb]
    if {![file executable $harness]} {
        error "no model harness at $harness: run make -C model first"
    }
    file mkdir $folder
    set channel [open $parameters r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vcm (\S+)$} $text]} {
        error "$parameters is not a channel parameter file"
    }
    set fullScale 0.1
    set table [list "| Tone | Level, dBFS | Harmonics in band | THD, dB | SNDR, dB |" "|---|---|---|---|---|"]
    foreach level $levels {
        set amplitude [expr {$fullScale * pow(10.0, $level / 20.0)}]
        set figures [sweeps::run $harness $parameters $folder level$level [expr {$fullScale * pow(10.0, -3 / 20.0)}] 1637 $amplitude]
        lappend table [format "| 499.6 kHz | %d | %d | %.1f | %.1f |" $level [dict get $figures harmonics] [dict get $figures thd_db] [dict get $figures sndr_db]]
        puts [lindex $table end]
    }
    foreach bin $bins {
        set amplitude [expr {$fullScale * pow(10.0, -3 / 20.0)}]
        set figures [sweeps::run $harness $parameters $folder bin$bin $amplitude $bin ""]
        lappend table [format "| %.1f kHz | -3 | %d | %.1f | %.1f |" [expr {$bin * 20e6 / 65536 / 1e3}] [dict get $figures harmonics] \
                           [dict get $figures thd_db] [dict get $figures sndr_db]]
        puts [lindex $table end]
    }
    set channel [open [file join $folder table.md] w]
    puts $channel "Model sweeps from [file tail $parameters]\n"
    puts $channel [join $table \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/model_sweeps.tcl PARAMETERS FOLDER"
        exit 2
    }
    if {[catch {sweeps::main {*}$argv} message]} {
        puts stderr "model_sweeps: $message"
        exit 1
    }
}
