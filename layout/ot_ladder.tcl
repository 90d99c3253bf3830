# ot_ladder: G divider and window string on one row of res_high_po segments, mirrors, VREF replica, MIM decoupling
# Run by `make layout` from build/layout, where it writes ot_ladder.gds and ot_ladder.lef and quits.

# Resistor row, left to right: every segment is the generator's w 0.35 l 20 unit, as ot_tia's Rf,
# drawn in one orientation at the generator's own pitch, a dummy at each end.
set segments [list dummy RW1 RW2 RW3 RW4]
for {set k 1} {$k <= 40} {incr k} { lappend segments RG$k }
lappend segments dummy
set segment_pitch 0.83
set segment_y 39.6

# head m1 pads about the segment's origin, and the straps that chain segments (upper or lower heads)
set head {9.945 12.05}
set head_half 0.125
set strap {10.6 11.4}
set straps {
    RW1 RW2 lower
    RW2 RW3 upper
    RW3 RW4 lower
}
for {set k 1} {$k < 40} {incr k} {
    lappend straps RG$k RG[expr {$k + 1}] [expr {$k % 2 ? "lower" : "upper"}]
}

# heads that leave the row: to a track (upper or lower channel) or to the ring
set exits {
    RW1 upper VH
    RW2 upper VREF
    RW4 upper VL
    RG1 upper VDD
    RG17 lower VG
    RG40 upper ring
}

# MOS rows: wrapper, x, drain (left strip), source (right strip); a drain equal to the gate is a diode
set nmos_y 0.0
set nmos {
    ndummy 0.0 VSS VSS
    sink 9.6 VL VSS
    sink_diode 19.2 SINK VSS
    sink_r 28.8 VREF VSS
    sink_r 38.4 VREF VSS
    sink_r 48.0 VREF VSS
    sink_r 57.6 VREF VSS
    sink_r_diode 67.2 SINK_R VSS
    sink_r 76.8 VREF VSS
    sink_r 86.4 VREF VSS
    sink_r 96.0 VREF VSS
    sink_r 105.6 VREF VSS
    ndummy 115.2 VSS VSS
}
set pmos_y 13.4
set pmos {
    pdummy 0.0 VDD VDD
    ib_r_copy 9.6 SINK_R VDD
    ib_r_diode 19.2 IB_R VDD
    window_high 28.8 VH VDD
    ib_w_diode 38.4 IB_W VDD
    window_sink 48.0 SINK VDD
    vref_diode 56.1 VREF VDD
    vref_diode 62.7 VREF VDD
    vref_diode 69.3 VREF VDD
    vref_diode 75.9 VREF VDD
    vref_dummy 82.5 VDD VDD
}

# gate bars, one per mirror: first and last wrapper x it spans
set nmos_bars {SINK {9.6 19.2} SINK_R {28.8 105.6}}
set pmos_bars {IB_R {9.6 19.2} IB_W {28.8 48.0} VREF {56.1 75.9}}

# generator geometry about each device's origin (um): S/D strip centre, diffusion bottom and top,
# gate bar half-width and its y range below the diffusion
array set geometry {
    long_n {4.145 -0.845 1.155 3.98 -1.235 -1.005}
    long_p {4.145 -1.82 2.18 3.98 -2.255 -2.025}
    replica {2.645 -2.32 2.68 2.48 -2.755 -2.525}
}
array set kind {
    ndummy long_n sink long_n sink_diode long_n sink_r long_n sink_r_diode long_n
    pdummy long_p ib_r_copy long_p ib_r_diode long_p window_high long_p ib_w_diode long_p window_sink long_p
    vref_diode replica vref_dummy replica
}

# m2 tracks above each row, relative to its devices' origin
array set nmos_track {VSS 2.2 VL 2.9 VREF 3.6 SINK 4.3 SINK_R 5.0}
array set pmos_track {VDD 3.5 VH 4.2 SINK 4.9 SINK_R 5.6 IB_W 6.3 IB_R 7.0 VREF 7.7}
array set segment_track {VDD 13.3 VH 14.0 VREF 14.7 VL 15.4 VG -13.0}
set track_half 0.16

# rings (inner edges) and the n-well's margin
set nring {-5.5 9.9 86.5 21.9}
set pring_mos {-5.5 -2.5 121.0 6.0}
set pring_segments {-1.5 25.8 39.0 56.0}
set ring_width 1.0
set well_over 0.4

# MIM capacitors in a row over the MOS rows, C3 and C4 on VREF, C1 and C2 on VG. Their bottom
# plates form one VSS sheet on m3, which shields the mirrors below.
set caps {VREF 16.0 VREF 49.0 VG 82.0 VG 115.0}
set cap_y 9.5
set cap_m3 {15.93 15.2}
array set riser {VG -7.5 VREF -9.0}

# m3 spines right of everything: inner nets, then the ports in the schematic's order
set spine_x0 136.0
set spine_pitch 1.2
set spine_order {SINK SINK_R VDD VSS IB_W VG VREF VH VL IB_R}
set bottom -10.0

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc spine_x {net} { return [expr {$::spine_x0 + [lsearch $::spine_order $net] * $::spine_pitch}] }

proc track {net y x0} {
    global track_half spine_vias
    rect m2 [expr {$x0 - 0.3}] [expr {$y - $track_half}] [expr {[spine_x $net] + 0.3}] [expr {$y + $track_half}]
    lappend spine_vias($net) $y
}

# m1 stub from a pad to a track, with its via1
proc stub {x from y} {
    set end [expr {$from > $y ? $y - $::track_half : $y + $::track_half}]
    rect m1 [expr {$x - 0.16}] [expr {min($from, $end)}] [expr {$x + 0.16}] [expr {max($from, $end)}]
    square via1 $x $y 0.26
}

proc tap_ring {implant contact x0 y0 x1 y1} {
    set w $::ring_width
    set x0 [expr {$x0 - $w}]
    set y0 [expr {$y0 - $w}]
    set x1 [expr {$x1 + $w}]
    set y1 [expr {$y1 + $w}]
    foreach layer [list $implant li m1] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    foreach {layer inset} [list $contact 0.2 mcon [expr {$w - 0.37}]] {
        set a [expr {$inset + 0.17}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $a}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $a}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $a}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $a}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# a supply track lands on its ring at both sides
proc supply_track {net y ring} {
    set left [expr {[lindex $ring 0] - $::ring_width / 2}]
    set right [expr {[lindex $ring 2] + $::ring_width / 2}]
    track $net $y $left
    square via1 $left $y 0.26
    square via1 $right $y 0.26
}

# one MOS row: devices, dummies tied off, diodes onto their bar, every strip up to its track
proc mos_row {devices y bars tracks_name supply ring} {
    global kind geometry
    upvar $tracks_name tracks
    set reach {}
    foreach {role x drain source} $devices {
        lassign $geometry($kind($role)) strip diff0 diff1 bar_half bar0 bar1
        place ot_ladder_$role $x $y
        set drain_x [expr {$x - $strip}]
        set source_x [expr {$x + $strip}]
        if {[string match *dummy $role]} {
            rect m1 [expr {$drain_x - 0.115}] [expr {$y + $bar0}] [expr {$source_x + 0.115}] [expr {$y + $diff0 + 0.3}]
        } elseif {[string match *diode $role]} {
            rect m1 [expr {$drain_x - 0.115}] [expr {$y + $bar0}] [expr {$drain_x + 0.115}] [expr {$y + $diff0 + 0.1}]
        }
        foreach net [list $drain $source] sx [list $drain_x $source_x] {
            stub $sx [expr {$y + $diff1 - 0.1}] [expr {$y + $tracks($net)}]
            if {![dict exists $reach $net] || $sx < [dict get $reach $net]} { dict set reach $net $sx }
        }
        set bar_of($x) [list $bar_half $bar0 $bar1 $strip]
    }
    foreach {net span} $bars {
        lassign $span first last
        lassign $bar_of($first) half bar0 bar1 strip
        rect m1 [expr {$first - $strip - 0.115}] [expr {$y + $bar0}] [expr {$last + $half}] [expr {$y + $bar1}]
    }
    dict for {net x} $reach {
        if {$net eq $supply} {
            supply_track $net [expr {$y + $tracks($net)}] $ring
        } else {
            track $net [expr {$y + $tracks($net)}] $x
        }
    }
}

# ---- devices ----

set long_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 8 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set long_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 8 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set replica [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 5 l 5 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set segment [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 20 nx 1 guard 0]
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

foreach role [array names kind] {
    load ot_ladder_$role -silent
    place [set $kind($role)] 0 0
}
foreach wrapper {ot_ladder_divider ot_ladder_window ot_ladder_dummy} {
    load $wrapper -silent
    place $segment 0 0
}
load ot_ladder_capacitor -silent
place $capacitor 0 0

load ot_ladder -silent
foreach net $spine_order { set spine_vias($net) {} }

# ---- MOS rows ----

mos_row $nmos $nmos_y $nmos_bars nmos_track VSS $pring_mos
mos_row $pmos $pmos_y $pmos_bars pmos_track VDD $nring

# ---- resistor row ----

set index 0
foreach name $segments {
    set x [expr {$index * $segment_pitch}]
    set segment_x($name) $x
    switch -glob $name {
        RW* { place ot_ladder_window $x $segment_y }
        RG* { place ot_ladder_divider $x $segment_y }
        default {
            # dummy: both heads up and down to the ring
            place ot_ladder_dummy $x $segment_y
            lassign $pring_segments rx0 ry0 rx1 ry1
            rect m1 [expr {$x - $head_half}] [expr {$segment_y + [lindex $head 1] - 0.1}] [expr {$x + $head_half}] $ry1
            rect m1 [expr {$x - $head_half}] $ry0 [expr {$x + $head_half}] [expr {$segment_y - [lindex $head 1] + 0.1}]
        }
    }
    incr index
}

lassign $strap s0 s1
foreach {from to side} $straps {
    set sign [expr {$side eq "upper" ? 1 : -1}]
    set ya [expr {$segment_y + $sign * $s0}]
    set yb [expr {$segment_y + $sign * $s1}]
    rect m1 [expr {$segment_x($from) - $head_half}] [expr {min($ya, $yb)}] \
        [expr {$segment_x($to) + $head_half}] [expr {max($ya, $yb)}]
}

set reach {}
foreach {name side net} $exits {
    set x $segment_x($name)
    set sign [expr {$side eq "upper" ? 1 : -1}]
    set from [expr {$segment_y + $sign * ([lindex $head 1] - 0.1)}]
    if {$net eq "ring"} {
        rect m1 [expr {$x - $head_half}] $from [expr {$x + $head_half}] [lindex $pring_segments 3]
        continue
    }
    stub $x $from [expr {$segment_y + $segment_track($net)}]
    if {![dict exists $reach $net] || $x < [dict get $reach $net]} { dict set reach $net $x }
}
dict for {net x} $reach { track $net [expr {$segment_y + $segment_track($net)}] $x }

# the segments' ring on VSS
set ring_right [expr {[lindex $pring_segments 2] + $ring_width / 2}]
track VSS $segment_y $ring_right
square via1 $ring_right $segment_y 0.26

# ---- rings and well ----

tap_ring psd psc {*}$pring_mos
tap_ring psd psc {*}$pring_segments
tap_ring nsd nsc {*}$nring
lassign $nring wx0 wy0 wx1 wy1
set margin [expr {$ring_width + $well_over}]
rect nwell [expr {$wx0 - $margin}] [expr {$wy0 - $margin}] [expr {$wx1 + $margin}] [expr {$wy1 + $margin}]

# ---- capacitors ----

# top plates drop on m4 below the sheet and run out to the spines, VREF's under VG's
lassign $cap_m3 mx my
set first_x [lindex $caps 1]
set last_x [lindex $caps end]
set riser_left(VG) {}
set riser_left(VREF) {}
foreach {net x} $caps {
    place ot_ladder_capacitor $x $cap_y
    set y $riser($net)
    rect m4 [expr {$x - 1.0}] [expr {min($cap_y, $y - 0.5)}] [expr {$x + 1.0}] [expr {max($cap_y, $y + 0.5)}]
    if {$riser_left($net) eq {}} { set riser_left($net) $x }
}
foreach net {VG VREF} {
    set x [spine_x $net]
    set y $riser($net)
    rect m4 [expr {$riser_left($net) - 1.0}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    square m3 $x $y 0.6
    square via3 $x $y 0.32
    lappend spine_vias($net) $y
}

# the sheet down to the NMOS row's VSS track, with via2 only in the gaps between the MIM plates
rect m3 [expr {$first_x - $mx}] [expr {$cap_y - $my}] [expr {$last_x + $mx + 1.5}] [expr {$cap_y + $my}]
set vss_y [expr {$nmos_y + $nmos_track(VSS)}]
foreach {net x} $caps {
    foreach offset {15.2 15.8 16.4} { square via2 [expr {$x + $offset}] $vss_y 0.28 }
}

# ---- spines, down to the bottom edge for the ports ----

foreach net $spine_order {
    set x [spine_x $net]
    set ys $spine_vias($net)
    set y0 [expr {$net in {SINK SINK_R} ? [tcl::mathfunc::min {*}$ys] - 0.2 : $bottom}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    foreach y $ys {
        if {$y != $riser(VG) && $y != $riser(VREF)} { square via2 $x $y 0.28 }
    }
}

set index 1
foreach {net class use} {VDD inout power VSS inout ground IB_W inout signal VG output signal
        VREF output signal VH output signal VL output signal IB_R inout signal} {
    set x [spine_x $net]
    box values [on_grid [expr {$x - 0.2}]]um [on_grid $bottom]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$bottom + 0.6}]]um
    label $net c m3
    port make $index
    port class $class
    port use $use
    incr index
}

select top cell
puts "ot_ladder: [format %.2f [expr {[box width] * 0.005}]] x [format %.2f [expr {[box height] * 0.005}]] um"
gds write ot_ladder
lef write ot_ladder
quit -noprompt
