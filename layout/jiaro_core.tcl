# Jiaro core layout, drawn in batch by `make layout` into build/layout

namespace path ::tcl::mathop
set root [pwd]
file mkdir build/layout
cd build/layout
# cells left on disk by an earlier run would be loaded instead of drawn afresh
file delete {*}[glob -nocomplain *.mag]
drc off
snap internal

# drawing helpers

proc snap {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# Via stack centred on (x, y), from metal `from` to metal `to` (1..5).
# Pads are 0.4 um square for the 0.144 um2 minimum area, except on metal1,
# which keeps to a gate strip's height.
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == 1} {
            rect m1 [- $x 0.15] [- $y 0.105] [+ $x 0.15] [+ $y 0.105]
        } else {
            rect m$m [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
        }
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    }
}

proc hwire {layer x0 x1 y width} {
    if {$x0 > $x1} {lassign [list $x0 $x1] x1 x0}
    rect $layer $x0 [- $y [/ $width 2.0]] $x1 [+ $y [/ $width 2.0]]
}

proc vwire {layer x y0 y1 width} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    rect $layer [- $x [/ $width 2.0]] $y0 [+ $x [/ $width 2.0]] $y1
}

# Device cells, one a size, since the kit's generators draw at the origin

set parameters_common {guard 1 topc 1 botc 1 conn_gates 1 viagate 0 doports 0 set_x_to_guard 1.25}

proc device_parameters {kind wf l nf} {
    global parameters_common
    return [dict merge [sg13g2::sg13_lv_${kind}_defaults] $parameters_common [list w $wf l $l nf $nf]]
}

proc outline {kind wf l nf} {
    global outlines
    set key $kind/$wf/$l/$nf
    if {![array exists outlines]} {array set outlines {}}
    if {[info exists outlines($key)]} {return $outlines($key)}
    set here [cellname list self]
    set cell [string map {. p} ${kind}_${wf}_${l}_$nf]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [device_parameters $kind $wf $l $nf]
    select top cell
    set bbox [box values]
    set diffusion [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    box -50um -50um 50um 50um
    select area $diffusion
    set diff [select bbox]
    set pitch [+ $l [* 2 [dict get $sg13g2::ruleset gate_to_diffcont]]]
    set gate_x [+ [* [- 0.5 [/ $nf 2.0]] $pitch] 0]
    box [- $gate_x 0.02]um [- [lindex $diff 1] 0.4]um [+ $gate_x 0.02]um [- [lindex $diff 1] 0.05]um
    select area pc
    set gate [select bbox]
    box -50um -50um 50um 50um
    select area m1
    set metal [select bbox]
    load $here -silent
    set outlines($key) [dict create cell $cell bbox $bbox diff $diff gate $gate metal $metal pitch $pitch]
    return $outlines($key)
}

# Draw one device with its left edge at x and its guard ring top at y.
# Drains come up to the lower m3 bar, sources to the upper one, the gate
# rises on m3 in the right-hand gap and the guard ring taps at its top-left.
# Returns the m4 stub starts as a list of {net x y}.
proc device {kind x top wf l nf nets {power {}}} {
    global last_right
    lassign $nets drain gate source bulk
    set o [outline $kind $wf $l $nf]
    lassign [dict get $o bbox] bx0 by0 bx1 by1
    lassign [dict get $o metal] mx0 my0 mx1 my1
    lassign [dict get $o diff] dx0 dy0 dx1 dy1
    lassign [dict get $o gate] gx0 gy0 gx1 gy1
    set pitch [dict get $o pitch]
    set cx [- $x $bx0]
    set cy [- $top $my1]
    box values 0 0 0 0
    getcell [dict get $o cell] child 0 0 parent [snap $cx]um [snap $cy]um
    set last_right [+ $cx $bx1]

    set ring_top $top
    set bar_drain [+ $ring_top 0.6]
    set bar_source [+ $ring_top 1.4]
    set stub_top [+ $ring_top 2.2]
    set stubs {}

    # drain and source columns up to their bars
    set first [+ $cx [* [/ $nf -2.0] $pitch]]
    set last [+ $cx [* [/ $nf 2.0] $pitch]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [+ $first [* $k $pitch]]
        if {$k % 2 == 0} {set net $drain; set yb $bar_drain} else {set net $source; set yb $bar_source}
        vwire m2 $xk [+ $cy [- $dy1 0.3]] [+ $yb 0.2] 0.2
        rect via2 [- $xk 0.1] [- $yb 0.1] [+ $xk 0.1] [+ $yb 0.1]
        if {[lsearch $power $net] >= 0 || $k == ($k % 2 == 0 ? 2 * ($nf / 4) : 2 * (($nf - 1) / 4) + 1)} {
            rect via3 [- $xk 0.1] [- $yb 0.1] [+ $xk 0.1] [+ $yb 0.1]
            rect m4 [- $xk 0.15] [- $yb 0.2] [+ $xk 0.15] [+ $yb 0.2]
            lappend stubs [list $net $xk $yb]
        }
    }
    hwire m3 [- $first 0.2] [+ $last 0.2] $bar_drain 0.4
    hwire m3 [- [+ $first $pitch] 0.2] [+ [- $last [expr {$nf % 2 ? 0 : $pitch}]] 0.2] $bar_source 0.4

    # gate strip out to the right-hand gap, then up on m3
    set gate_y [+ $cy [/ [+ $gy0 $gy1] 2.0]]
    set riser [+ $last 0.75]
    hwire m1 [+ $first [/ $pitch 2.0]] [+ $riser 0.15] $gate_y [- $gy1 $gy0]
    stack $riser $gate_y 1 3
    vwire m3 $riser $gate_y $stub_top 0.3
    stack $riser $stub_top 3 4
    lappend stubs [list $gate $riser $stub_top]

    # guard ring tap
    set tap_x [+ $cx [+ $mx0 0.15]]
    set tap_y [- $ring_top 0.15]
    stack $tap_x $tap_y 1 4
    lappend stubs [list $bulk $tap_x $tap_y]
    return $stubs
}

# Rows and channels

# Place a row of devices left to right, all guard ring tops at `top`.
# Each entry is {kind finger_width l fingers {drain gate source bulk} gap}.
proc row {x top devices power} {
    global last_right
    set stubs {}
    set previous ""
    foreach entry $devices {
        lassign $entry kind wf l nf nets gap
        if {$gap eq ""} {set gap [expr {$previous eq $kind ? 0 : 1.0}]}
        if {$previous ne ""} {set x [+ $last_right $gap]}
        set stubs [concat $stubs [device $kind $x $top $wf $l $nf $nets $power]]
        set previous $kind
    }
    return $stubs
}

# Height from the bottom of a row to its guard ring tops
proc row_height {devices} {
    set height 0
    foreach entry $devices {
        lassign $entry kind wf l nf
        set o [outline $kind $wf $l $nf]
        set height [expr {max($height, [lindex [dict get $o metal] 3] - [lindex [dict get $o bbox] 1])}]
    }
    return $height
}

# Horizontal m5 tracks above a row, one a net, reached by m4 stubs.
# Tracks of nets with a spine run left to it. Returns the top of the channel.
proc channel {y stubs order} {
    global spines tracks
    foreach item $order {
        lassign $item net width
        set y [+ $y [/ $width 2.0]]
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_net x y0
            if {$stub_net ne $net} continue
            vwire m4 $x $y0 [+ $y 0.15] 0.3
            rect via4 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
            lappend xs $x
        }
        if {[info exists spines($net)]} {
            lassign $spines($net) sx sw
            lappend xs $sx
            set via_half [expr {max(0.1, min($sw, $width) / 2.0 - 0.1)}]
            rect via4 [- $sx $via_half] [- $y $via_half] [+ $sx $via_half] [+ $y $via_half]
        }
        if {[llength $xs] == 0} {error "net $net has no stub in its channel"}
        set x0 [::tcl::mathfunc::min {*}$xs]
        set x1 [::tcl::mathfunc::max {*}$xs]
        hwire m5 [- $x0 0.15] [+ $x1 0.15] $y $width
        set tracks($net,$y) [list $x0 $x1]
        set y [+ $y [+ [/ $width 2.0] [expr {$width > 1 ? 0.8 : 0.5}]]]
    }
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {[lsearch -index 0 $order $net] < 0} {error "net $net has no track"}
    }
    return $y
}

# caps and resistor, placed by their centres
foreach {cell generator parameters} {
    cap_cmim_4 cap_cmim {w 4 l 4}
    cap_cmim_42 cap_cmim {w 42 l 42}
    cap_cmim_58 cap_cmim {w 58 l 58}
    rppd_1_4 rppd {w 1 l 4 bar 0 guard 0 doports 0}
} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    units microns
}

# One channel: buffer and ring, drawn once and placed twice

load jiaro_channel -silent
box 0 0 0 0

# spines: m4 columns on the left, for ports and nets that span channels
set x 0.5
foreach {net width} {vss 3 vdd 3 vreg 3 nbias 0.3 inp 0.3 fb 0.3 vcasp 0.3 vcasn 0.3 mirror 0.3
        fold_fb 0.3 fold_ref 0.3 gate 0.3} {
    set x [+ $x [/ $width 2.0]]
    set spines($net) [list $x $width]
    set x [+ $x [+ [/ $width 2.0] [expr {$width > 1 ? 1.0 : 0.6}]]]
}
set devices_x [+ $x 2.0]

# buffer rows, sizes read from the schematic: {instance parts nets} draws
# one of `parts` equal parts of an instance, {dummy instance nets} draws two
# fingers like it
proc read_sizes {path} {
    global sizes
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {![regexp {^(x\w+)\s.*\ssg13_lv_([np]mos)\s} $line -> name kind]} continue
        foreach key {w l ng} {
            if {![regexp "\\s$key=(\[0-9.\]+)u?\\s" $line -> $key]} {error "$name has no $key in $path"}
        }
        set sizes($name) [list $kind $w $l $ng]
    }
    close $file
}
read_sizes $root/circuits/jiaro_buffer.sp
read_sizes $root/circuits/jiaro_ring.sp

proc entries {table} {
    global sizes
    set devices {}
    foreach entry $table {
        lassign $entry name split nets
        if {$name eq "dummy"} {
            lassign $sizes($split) kind w l ng
            lappend devices [list $kind [format %g [expr {double($w) / $ng}]] $l 2 $nets]
        } else {
            lassign $sizes($name) kind w l ng
            if {$ng % $split} {error "$name has $ng fingers, which do not split $split ways"}
            lappend devices [list $kind [format %g [expr {double($w) / $ng}]] $l [expr {$ng / $split}] $nets]
        }
    }
    return $devices
}

# the input pair is common-centroid, fb ref ref fb, between dummies
set nmos_rows [entries {
    {dummy xmbias_nsink {vss vss vss vss}}
    {xmbias_sink 1 {vcasp nbias vss vss}}
    {xmbias_nsink 1 {nsink nsink vss vss}}
    {xmbias_casn 1 {vcasn vcasn nsink vss}}
    {xmtail 1 {tail nbias vss vss}}
    {dummy xmin_fb {vss vss vss vss}}
    {xmin_fb 2 {fold_fb fb tail vss}}
    {xmin_ref 2 {fold_ref inp tail vss}}
    {xmin_ref 2 {fold_ref inp tail vss}}
    {xmin_fb 2 {fold_fb fb tail vss}}
    {dummy xmin_fb {vss vss vss vss}}
    {xmsink_fb 1 {sink_fb nsink vss vss}}
    {xmsink_ref 1 {sink_ref nsink vss vss}}
    {xmcasn_fb 1 {mirror vcasn sink_fb vss}}
    {xmcasn_ref 1 {gate vcasn sink_ref vss}}
    {dummy xmcasn_ref {vss vss vss vss}}
}]
set pmos_rows [entries {
    {dummy xmbias_casp {vdd vdd vdd vdd}}
    {xmbias_casp 1 {vcasp vcasp vdd vdd}}
    {xmbias_copy 1 {vcasn vcasp vdd vdd}}
    {xmcasp_fb 1 {mirror vcasp fold_fb vdd}}
    {xmcasp_ref 1 {gate vcasp fold_ref vdd}}
    {xmtop_fb 1 {fold_fb mirror vdd vdd}}
    {xmtop_ref 1 {fold_ref mirror vdd vdd}}
    {dummy xmtop_ref {vdd vdd vdd vdd}}
}]
set pass_row [entries {
    {dummy xmpass {vdd vdd vdd vdd}}
    {xmpass 1 {vreg gate vdd vdd}}
    {dummy xmpass {vdd vdd vdd vdd}}
}]

set y 6.0
set top [+ $y [row_height $nmos_rows]]
set stubs [row $devices_x $top $nmos_rows {vss}]
set buffer_right $last_right
set y [channel [+ $top 2.8] $stubs {{vss 2} {nbias 0.3} {inp 0.3} {fb 0.3} {tail 0.3} {nsink 0.3}
    {vcasp 0.3} {vcasn 0.3} {fold_fb 0.3} {fold_ref 0.3} {sink_fb 0.3} {sink_ref 0.3} {mirror 0.3} {gate 0.3}}]

set top [+ [+ $y 1.5] [row_height $pmos_rows]]
set stubs [row $devices_x $top $pmos_rows {vdd}]
set buffer_right [expr {max($buffer_right, $last_right)}]
set y [channel [+ $top 2.8] $stubs {{vdd 2} {vcasp 0.3} {vcasn 0.3} {mirror 0.3} {fold_fb 0.3} {fold_ref 0.3} {gate 0.3}}]

set top [+ [+ $y 1.5] [row_height $pass_row]]
set stubs [row $devices_x $top $pass_row {vdd vreg}]
set buffer_right [expr {max($buffer_right, $last_right)}]
set y [channel [+ $top 2.8] $stubs {{vdd 2} {vreg 3} {gate 0.3}}]

# compensation and decoupling caps beside the buffer rows, bottom plates on
# metal5 and tops on topmetal1. The pass row's vreg and gate tracks run on
# over them to the decap top, the miller bottom and the zero resistor.
foreach key [array names tracks] {
    lassign [split $key ,] net ty
    if {$net in {vreg gate}} {set pass_track($net) $ty}
}
proc cap {cx cy size} {
    box values 0 0 0 0
    getcell cap_cmim_$size child 0 0 parent [snap $cx]um [snap $cy]um
}
set decap_half [+ 29 0.6]
set decap_x [+ $buffer_right [+ 4.0 $decap_half]]
set decap_y [+ 5.0 $decap_half]
cap $decap_x $decap_y 58

# vss band along the bottom, under the buffer rows, to the decap bottom plate
set band_y 2.5
hwire m5 [lindex $spines(vss) 0] [+ $decap_x $decap_half] $band_y 3.0
lassign $spines(vss) sx sw
rect via4 [- $sx 1.4] 1.1 [+ $sx 1.4] 3.9
rect m5 [- $decap_x $decap_half] $band_y [+ $decap_x $decap_half] 5.0

set miller_half [+ 21 0.6]
set miller_x [+ [+ $decap_x $decap_half] [+ 3.0 $miller_half]]
set miller_y [+ 6.0 $miller_half]
cap $miller_x $miller_y 42
set rzero_x [+ [+ $miller_x $miller_half] 3.0]
set rzero_y $miller_y

set vreg_y $pass_track(vreg)
hwire m5 $devices_x [+ $miller_x $miller_half] $vreg_y 3.0
rect m6 [- $decap_x 28.8] [+ $decap_y 28.8] [+ $decap_x 28.8] [+ $vreg_y 1.5]
rect via5 [- $decap_x 28.4] [- $vreg_y 1.1] [+ $decap_x 28.4] [+ $vreg_y 1.1]
# kept under the 30 um that metal5 may be wide without slits
rect m5 [- $miller_x 12.0] [+ $miller_y $miller_half] [+ $miller_x 12.0] $vreg_y

# zero resistor: one end up to the gate track, the other to the miller top plate
box values 0 0 0 0
getcell rppd_1_4 child 0 0 parent [snap $rzero_x]um [snap $rzero_y]um
set rzero_top [+ $rzero_y 2.24]
set rzero_bottom [- $rzero_y 2.24]
set gate_y $pass_track(gate)
hwire m5 $devices_x [+ $rzero_x 0.15] $gate_y 0.3
stack $rzero_x $rzero_top 2 4
vwire m4 $rzero_x $rzero_top [+ $gate_y 0.15] 0.3
rect via4 [- $rzero_x 0.1] [- $gate_y 0.1] [+ $rzero_x 0.1] [+ $gate_y 0.1]
stack $rzero_x $rzero_bottom 2 5
rect m5 [- $rzero_x 0.5] [- $rzero_bottom 0.5] [+ $rzero_x 0.5] [+ $rzero_bottom 0.5]
rect via5 [- $rzero_x 0.31] [- $rzero_bottom 0.31] [+ $rzero_x 0.31] [+ $rzero_bottom 0.31]
hwire m6 [+ $rzero_x 0.9] [+ $miller_x 20] $rzero_bottom 1.8

# ring row: stages 0 to 7 on even slots going right and 8 to 14 on odd
# slots coming back, so no phase wire spans more than two slots, the return
# from stage 14 to stage 0 included
set slot_of {}
for {set s 0} {$s < 15} {incr s} {
    lappend slot_of [expr {$s <= 7 ? 2 * $s : 2 * (14 - $s) + 1}]
}
set ring_n [lindex [entries {{xmn0 1 {}}}] 0]
set ring_p [lindex [entries {{xmp0 1 {}}}] 0]
set top [+ [+ $y 1.5] [row_height [list $ring_n $ring_p]]]
set x $devices_x
set stubs {}
proc ring_pair {x top drain gate source} {
    global ring_n ring_p last_right
    lassign $ring_n kind wf l nf
    set stubs [device $kind $x $top $wf $l $nf [list $drain $gate vss vss] {vss}]
    set x [+ $last_right 1.0]
    set source_p [expr {$source eq "vss" ? "vreg" : $source}]
    set gate_p [expr {$gate eq "vss" ? "vreg" : $gate}]
    set drain_p [expr {$drain eq "vss" ? "vreg" : $drain}]
    lassign $ring_p kind wf l nf
    return [concat $stubs [device $kind $x $top $wf $l $nf [list $drain_p $gate_p $source_p vreg] {vreg}]]
}
set stubs [ring_pair $x $top vss vss vss]
for {set slot 0} {$slot < 15} {incr slot} {
    set s [lsearch $slot_of $slot]
    set x [+ $last_right 2.6]
    set stubs [concat $stubs [ring_pair $x $top ph$s ph[expr {($s + 14) % 15}] vss]]
    set riser($s) [+ $last_right 1.3]
}
set stubs [concat $stubs [ring_pair [+ $last_right 2.6] $top vss vss vss]]
set ring_right $last_right

# phase tracks on five levels: even stages' phases alternate on the lowest
# two, odd stages' on the next two, and the two one-slot phases share the top
# one. Every phase then gets the same drawn length of track, stubs and riser,
# the shorter ones made up with a spur into the free part of their level.
set track_y [+ $top 2.8]
set y [channel [+ $track_y [* 5 0.8]] [lsearch -all -inline -not -regexp $stubs {^ph}] {{vss 2} {vreg 2}}]
set levels {}
for {set s 0} {$s < 15} {incr s} {
    if {$s == 7 || $s == 14} {
        set level 4
    } elseif {$s < 7} {
        set level [expr {$s % 2}]
    } else {
        set level [expr {2 + $s % 2}]
    }
    set yt($s) [+ $track_y [* $level 0.8]]
    set level_of($s) $level
    set xs($s) [list $riser($s)]
}
set cap_y [+ $y 4.5]
set cell_top [+ $cap_y 4.6]
for {set s 0} {$s < 15} {incr s} {set length($s) [- $cell_top $yt($s)]}
foreach stub [lsearch -all -inline -regexp $stubs {^ph}] {
    lassign $stub net x y0
    set s [string range $net 2 end]
    vwire m4 $x $y0 [+ $yt($s) 0.15] 0.3
    rect via4 [- $x 0.1] [- $yt($s) 0.1] [+ $x 0.1] [+ $yt($s) 0.1]
    lappend xs($s) $x
    set length($s) [+ $length($s) [- $yt($s) $y0]]
}
set longest 0
for {set s 0} {$s < 15} {incr s} {
    set x0($s) [::tcl::mathfunc::min {*}$xs($s)]
    set x1($s) [::tcl::mathfunc::max {*}$xs($s)]
    set length($s) [+ $length($s) [- $x1($s) $x0($s)]]
    set longest [expr {max($longest, $length($s))}]
}
for {set s 0} {$s < 15} {incr s} {
    set spur [- $longest $length($s)]
    set right [+ $x1($s) $spur]
    set left [- $x0($s) $spur]
    set fits_right 1
    set fits_left 1
    for {set other 0} {$other < 15} {incr other} {
        if {$other == $s || $level_of($other) != $level_of($s)} continue
        if {$x0($other) > $x1($s) && $x0($other) < $right + 1.0} {set fits_right 0}
        if {$x1($other) < $x0($s) && $x1($other) > $left - 1.0} {set fits_left 0}
    }
    if {$fits_right} {
        set x1($s) $right
    } elseif {$fits_left} {
        set x0($s) $left
    } else {
        error "no room for the spur of phase $s"
    }
    hwire m5 [- $x0($s) 0.15] [+ $x1($s) 0.15] $yt($s) 0.3
    set phase_length($s) [+ $length($s) $spur]
}

# phase risers to the top edge, each with its 4 x 4 um trim cap
set band_y [- $cap_y 3.6]
hwire m5 [lindex $spines(vss) 0] [+ $ring_right 1.0] $band_y 1.0
lassign $spines(vss) sx sw
rect via4 [- $sx 1.4] [- $band_y 0.4] [+ $sx 1.4] [+ $band_y 0.4]
for {set s 0} {$s < 15} {incr s} {
    set x $riser($s)
    vwire m4 $x [- $yt($s) 0.15] $cell_top 0.3
    rect via4 [- $x 0.1] [- $yt($s) 0.1] [+ $x 0.1] [+ $yt($s) 0.1]
    set cx [+ $x 3.6]
    cap $cx $cap_y 4
    rect m5 [- $cx 2.6] [- $band_y 0.5] [+ $cx 2.6] [- $cap_y 2.6]
    rect m5 [- $x 0.45] [- $cap_y 0.45] [+ $x 0.45] [+ $cap_y 0.45]
    rect via4 [- $x 0.1] [- $cap_y 0.1] [+ $x 0.1] [+ $cap_y 0.1]
    rect via5 [- $x 0.31] [- $cap_y 0.31] [+ $x 0.31] [+ $cap_y 0.31]
    rect m6 [- $x 0.9] [- $cap_y 1.8] $cx [+ $cap_y 1.8]
}

# spines from the bottom edge (ports) or their lowest use, up to the highest
set spine_top(vss) $band_y
set spine_top(vreg) [- $track_y 2.0]
foreach net {vdd nbias inp fb} {set spine_top($net) 0}
foreach key [array names tracks] {
    lassign [split $key ,] net ty
    if {![info exists spines($net)]} continue
    if {![info exists spine_top($net)] || $ty > $spine_top($net)} {set spine_top($net) $ty}
    if {![info exists spine_bottom($net)] || $ty < $spine_bottom($net)} {set spine_bottom($net) $ty}
}
foreach net {vss vdd vreg} {set spine_bottom($net) 1.5}
foreach net {nbias inp fb} {set spine_bottom($net) 0.3}
foreach net [array names spines] {
    lassign $spines($net) sx sw
    set end [expr {$sw > 1 ? 1.5 : 0.3}]
    vwire m4 $sx [- $spine_bottom($net) $end] [+ $spine_top($net) $end] $sw
}
set cell_right [+ $ring_right 2.0]

# Top cell: main on the left, half on the right, in the same orientation

load jiaro_core -silent
set pitch [+ $cell_right 3.0]
box 0 0 0 0
getcell jiaro_channel child 0 0 parent 0 0
box [snap $pitch]um 0 [snap $pitch]um 0
getcell jiaro_channel child 0 0 parent [snap $pitch]um 0

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# shared supplies and bias on metal5 under both channels
set bottom -11.0
foreach {net y width} {vss -3.0 3.0 vdd -7.0 3.0 nbias -9.5 0.5} {
    set ends {}
    foreach offset [list 0 $pitch] {
        lassign $spines($net) sx sw
        set sx [+ $sx $offset]
        vwire m4 $sx 0.5 [- $y [/ $width 2.0]] $sw
        set half_via [expr {max(0.1, min($sw, $width) / 2.0 - 0.1)}]
        rect via4 [- $sx $half_via] [- $y $half_via] [+ $sx $half_via] [+ $y $half_via]
        lappend ends $sx
    }
    hwire m5 [- [lindex $ends 0] [/ $sw 2.0]] [+ [lindex $ends 1] [/ $sw 2.0]] $y $width
    pin $net m5 [- [lindex $ends 0] [/ $sw 2.0]] [- $y [/ $width 2.0]] [lindex $ends 0] [+ $y [/ $width 2.0]]
}

# channel ports
foreach {channel offset} [list main 0 half $pitch] {
    foreach {net name} [list inp [expr {$channel eq "main" ? "vin" : "vhalf"}] fb fb_$channel vreg vreg_$channel] {
        lassign $spines($net) sx sw
        set sx [+ $sx $offset]
        vwire m4 $sx 0.5 $bottom $sw
        pin $name m4 [- $sx [/ $sw 2.0]] $bottom [+ $sx [/ $sw 2.0]] [+ $bottom 1.0]
    }
    for {set s 0} {$s < 15} {incr s} {
        set x [+ $riser($s) $offset]
        pin ph_$channel$s m4 [- $x 0.15] [- $cell_top 1.0] [+ $x 0.15] $cell_top
    }
}

select top cell
puts "jiaro_core bbox [box values]"
for {set s 0} {$s < 15} {incr s} {puts "phase $s drawn length $phase_length($s) um"}
gds write jiaro_core.gds
cd $root
quit -noprompt
