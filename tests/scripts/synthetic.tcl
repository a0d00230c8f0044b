# Synthetic whole-circuit waveforms with a known answer
namespace eval synthetic {}

# Writes the vectors that the whole bench saves: a staircase on the input, a 320 MHz clock,
# one phase of each ring, ideal decoded counts and a constant 4.2 mW.
# rates are ring steps per clock at each level (main; the half ring runs at 0.5 * rate + 20),
# offset is added to every count, and from level slipFrom on the main counts lose 30 steps.
# The counts trail the ring by latency clocks, and the rate settles to each level with time constant tau.
proc synthetic::write {path volts rates offset {slipFrom -1} {latency 6} {tau 0}} {
    set period 3.125e-9
    set samplesPerLevel 60
    set step 10e-12
    set settle 5e-9
    set stop [expr {$settle + [llength $volts] * $samplesPerLevel * $period}]
    set events [open [file join [file dirname $path] whole.events] w]
    puts $events "record_start 10e-9"
    puts $events "settle 25e-9"
    close $events
    set channel [open $path w]
    puts $channel "time v(vin_drive) v(clk) v(ph_main) v(ph_half) v(count_main) v(count_half) v(supply_mw)"
    set phase(main) 0.11
    set phase(half) 0.23
    set edgePhase(main) $phase(main)
    set edgePhase(half) $phase(half)
    set count(main) 0
    set count(half) 0
    set lastEdge -1
    set queue(main) [lrepeat $latency 0]
    set queue(half) [lrepeat $latency 0]
    set rate(main) [lindex $rates 0]
    set steps [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * $step}]
        set level [expr {min([llength $volts] - 1, int(max(0.0, $t - $settle) / ($samplesPerLevel * $period)))}]
        set target [lindex $rates $level]
        if {$tau > 0} {
            set rate(main) [expr {$rate(main) + ($target - $rate(main)) * $step / $tau}]
        } else {
            set rate(main) $target
        }
        set rate(half) [expr {0.5 * $rate(main) + 20}]
        foreach name {main half} {
            set phase($name) [expr {$phase($name) + $rate($name) / 30.0 * $step / $period}]
        }

        # clock edge: counts take the phase advance since the last edge
        set edge [expr {int(floor($t / $period))}]
        if {$edge != $lastEdge} {
            foreach name {main half} {
                set now [expr {floor(30 * $phase($name))}]
                lappend queue($name) [expr {int($now - floor(30 * $edgePhase($name))) + $offset}]
                set count($name) [lindex $queue($name) 0]
                set queue($name) [lrange $queue($name) 1 end]
                set edgePhase($name) $phase($name)
            }
            if {$slipFrom >= 0 && $level >= $slipFrom} {
                incr count(main) -30
            }
            set lastEdge $edge
        }
        set within [expr {$t - $edge * $period}]
        if {$within < 50e-12} {
            set clock [expr {1.2 * $within / 50e-12}]
        } elseif {$within < 0.5 * $period} {
            set clock 1.2
        } elseif {$within < 0.5 * $period + 50e-12} {
            set clock [expr {1.2 * (1 - ($within - 0.5 * $period) / 50e-12)}]
        } else {
            set clock 0.0
        }
        set pi2 [expr {2 * acos(-1)}]
        puts $channel [format "%.6e %.6f %.4f %.6f %.6f %d %d 4.2" $t [lindex $volts $level] $clock \
                           [expr {0.4 + 0.4 * sin($pi2 * $phase(main))}] [expr {0.4 + 0.4 * sin($pi2 * $phase(half))}] \
                           $count(main) $count(half)]
    }
    close $channel
}
