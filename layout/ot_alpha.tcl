# ot_alpha: replica pair, its PMOS mirror, the dV0 source devices and the 56-segment string
# Run by `make layout` from build/layout, where it writes ot_alpha.gds and ot_alpha.lef and quits.

# string: 56 segments and a dummy at each end, one generator array, every segment upright
set segments 56
set res_pitch 0.83
set head_y 41.0
set head_in 40.2
set head_out 41.8

# replica pair: nf=2 units of two 20 um fingers, A B B A interleaved between two dummies
set pair_pattern {dummy A B B A A B B A A B B A dummy}
set pair_x0 61.0
set pair_pitch 2.6
set pair_y 12.0
set pair_strip 0.89
set pair_gate {10.16 10.39}
set pair_gate_via 10.73
array set pair_track {IB_A 4.0 ITRIM 0.0 mirror -4.0}

# PMOS mirror: nf=2 units of two 2 um fingers, P1 P2 P2 P1 between two dummies, in an n-well
set mirror_pattern {dummy P1 P2 P2 P1 dummy}
set mirror_x0 62.5
set mirror_pitch 9.6
set mirror_y 35.0
set mirror_strip 4.29
set mirror_gate {1.025 1.255}
array set mirror_track {mirror 0.4 ITRIM -0.2 VDD -0.8}
set nring {57.2 32.5 115.8 37.5}

# dV0 source devices in a row, with their tracks
set bias_y -14.0
array set bias_x {XM1 61.0 XM2 70.0 XM3 81.0}
array set bias_track {VDD 3.5 IB_D1 0.4 IB_D3 -0.4 IB_D2 -1.6}

# substrate ring, tap strips across the device column, pins below the ring
set ring {-3.0 -47.0 119.0 47.5}
set ring_width 1.0
set tap_strips {-0.5 24.0 -21.5}
set tap_left 58.0
set pin_depth 1.0

# spines between the string and the devices; the pins take the first seven in port order
array set spine_x {VDD 50.0 IB_A 51.6 IB_D1 52.4 IB_D2 53.2 IB_D3 54.0 ITRIM 54.8 gate_b 55.6 mirror 56.4}
set vss_pin {50.5 51.1}
array set string_track {IB_D3 44.0 gate_b 43.2}

# ---- drawing helpers ----

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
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

proc pin {name index layer x0 y0 x1 y1 {direction inout} {use signal}} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# m1 widened around a via1 on a strip, since a device strip is narrower than the via
proc strip_via {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}

proc track {x0 x1 y} {
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# an m2 track from x out to its spine, noting where the spine meets it
proc to_spine {net x y} {
    global spine_x spine_vias
    track [expr {min($x, $spine_x($net) - 0.3)}] [expr {max($x, $spine_x($net) + 0.3)}] $y
    lappend spine_vias($net) $y
}

# ---- substrate and well ----

proc tap_ring {} {
    lassign $::ring x0 y0 x1 y1
    set w $::ring_width
    foreach layer {psd li m1} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }

    # tap contacts on the outer half of the ring and mcon on the inner half, since the two
    # contact types cannot share a place on li
    foreach {layer inset} [list psc 0.2 mcon [expr {$w - 0.37}]] {
        set a [expr {$inset + 0.17}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $a}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $a}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $a}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $a}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# tap strip from the device column's left edge into the ring, with m1 for the dummies
proc tap_strip {y} {
    set x0 $::tap_left
    set x1 [lindex $::ring 2]
    rect psd $x0 $y $x1 [expr {$y + 1.0}]
    rect li $x0 $y $x1 [expr {$y + 1.0}]
    rect psc [expr {$x0 + 0.2}] [expr {$y + 0.2}] [expr {$x1 - 0.2}] [expr {$y + 0.37}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.63}] [expr {$x1 - 0.2}] [expr {$y + 0.8}]
    rect m1 $x0 [expr {$y + 0.55}] $x1 [expr {$y + 0.88}]
}

# n-tap ring on centre lines, with li, mcon and a continuous m1 ring on top
proc ntap_ring {x0 y0 x1 y1} {
    foreach {layer h} {nsd 0.205 li 0.165 m1 0.25} {
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }

    # contacts stop short of the corners, where the sides would overlap
    set c 0.085
    set end 0.5
    foreach layer {nsc mcon} {
        rect $layer [expr {$x0 + $end}] [expr {$y0 - $c}] [expr {$x1 - $end}] [expr {$y0 + $c}]
        rect $layer [expr {$x0 + $end}] [expr {$y1 - $c}] [expr {$x1 - $end}] [expr {$y1 + $c}]
        rect $layer [expr {$x0 - $c}] [expr {$y0 + $end}] [expr {$x0 + $c}] [expr {$y1 - $end}]
        rect $layer [expr {$x1 - $c}] [expr {$y0 + $end}] [expr {$x1 + $c}] [expr {$y1 - $end}]
    }
    set over 0.385
    rect nwell [expr {$x0 - $over}] [expr {$y0 - $over}] [expr {$x1 + $over}] [expr {$y1 + $over}]
}

# ---- devices ----

set string [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l 80 nx [expr {$segments + 2}] guard 0]
set pair_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.6 nf 2 guard 0 topc 1 botc 1 full_metal 1]
set mirror_unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 2 l 4 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set device(XM1) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set device(XM2) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 1 nf 4 guard 0 topc 1 botc 0 full_metal 1]
set device(XM3) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 4 nf 2 guard 0 topc 1 botc 0 full_metal 1]

# wrappers name each unit's role in the GDS; made in memory so that no stale .mag is read
set wrappers {ot_alpha_a ot_alpha_b ot_alpha_pair_dummy ot_alpha_p1 ot_alpha_p2 ot_alpha_mirror_dummy}
foreach wrapper [concat $wrappers ot_alpha] { cellname create $wrapper }
foreach wrapper {ot_alpha_a ot_alpha_b ot_alpha_pair_dummy} {
    load $wrapper -silent
    place $pair_unit 0 0
}
foreach wrapper {ot_alpha_p1 ot_alpha_p2 ot_alpha_mirror_dummy} {
    load $wrapper -silent
    place $mirror_unit 0 0
}

load ot_alpha -silent
foreach net [array names spine_x] { set spine_vias($net) {} }

# ---- string ----

proc string_x {i} { return [expr {$i * $::res_pitch}] }
place $string [expr {($segments + 1) * $res_pitch / 2.0}] 0

# segment s joins s + 1 at the bottom when s is odd and at the top when even, so IB_D3, gate_b
# and VSS all leave from the top
for {set s 1} {$s < $segments} {incr s} {
    set side [expr {$s % 2 ? -1 : 1}]
    rect m1 [expr {[string_x $s] - 0.125}] [expr {$side * $head_in}] \
        [expr {[string_x [expr {$s + 1}]] + 0.125}] [expr {$side * $head_out}]
}

# dummies and the last segment's free end to the ring
lassign $ring rx0 ry0 rx1 ry1
set last [expr {$segments + 1}]
rect m1 [expr {[string_x $segments] - 0.125}] $head_in [expr {[string_x $last] + 0.125}] $head_out
foreach i [list 0 $last] {
    set x [string_x $i]
    rect m1 [expr {$x - 0.125}] [expr {$ry0 + 0.5}] [expr {$x + 0.125}] [expr {-$head_in}]
    rect m1 [expr {$x - 0.125}] $head_in [expr {$x + 0.125}] [expr {$ry1 - 0.5}]
}

# IB_D3 from segment 1 and gate_b from the joint of segments 2 and 3, up to their tracks
set taps [list IB_D3 [string_x 1] [expr {$head_y + 0.7}] \
    gate_b [expr {([string_x 2] + [string_x 3]) / 2}] $head_y]
foreach {net x y} $taps {
    strip_via $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] $string_track($net)
    to_spine $net $x $string_track($net)
}

# ---- replica pair ----

set count [llength $pair_pattern]
set last_x [expr {$pair_x0 + ($count - 2) * $pair_pitch}]
lassign $pair_gate g0 g1
foreach net {IB_A ITRIM mirror} {
    to_spine $net [expr {$last_x + $pair_strip + 0.2}] [expr {$pair_y + $pair_track($net)}]
}

# gates: A on the top bar (IB_D3), B on the bottom bar (gate_b)
to_spine IB_D3 [expr {$last_x + 0.4}] [expr {$pair_y + $pair_gate_via}]
to_spine gate_b [expr {$last_x + 0.4}] [expr {$pair_y - $pair_gate_via}]

for {set i 0} {$i < $count} {incr i} {
    set role [lindex $pair_pattern $i]
    set x [expr {$pair_x0 + $i * $pair_pitch}]
    set wrapper [expr {$role eq "A" ? "ot_alpha_a" : ($role eq "B" ? "ot_alpha_b" : "ot_alpha_pair_dummy")}]
    place $wrapper $x $pair_y

    if {$role eq "dummy"} {
        # every terminal on one m1 plate, down to the tap strip below
        rect m1 [expr {$x - 1.005}] [expr {$pair_y - $g1}] [expr {$x + 1.005}] [expr {$pair_y + $g1}]
        rect m1 [expr {$x - 0.3}] [expr {[lindex $tap_strips 0] + 0.55}] [expr {$x + 0.3}] [expr {$pair_y - $g1}]
        continue
    }

    # both fingers' gate contacts joined, top and bottom
    foreach sign {1 -1} {
        rect m1 [expr {$x - 0.725}] [expr {$pair_y + $sign * $g0}] [expr {$x + 0.725}] [expr {$pair_y + $sign * $g1}]
    }
    set sign [expr {$role eq "A" ? 1 : -1}]
    set via_y [expr {$pair_y + $sign * $pair_gate_via}]
    rect m1 [expr {$x - 0.16}] [expr {min($via_y, $pair_y + $sign * $g0)}] \
        [expr {$x + 0.16}] [expr {max($via_y, $pair_y + $sign * $g0)}]
    strip_via $x $via_y

    foreach dx [list -$pair_strip $pair_strip] { strip_via [expr {$x + $dx}] [expr {$pair_y + $pair_track(IB_A)}] }
    strip_via $x [expr {$pair_y + $pair_track([expr {$role eq "A" ? "ITRIM" : "mirror"}])}]
}

# ---- PMOS mirror ----

set count [llength $mirror_pattern]
set first [expr {$mirror_x0 + $mirror_pitch}]
set last_x [expr {$mirror_x0 + ($count - 2) * $mirror_pitch}]
lassign $mirror_gate g0 g1
lassign $nring nx0 ny0 nx1 ny1
foreach net {mirror ITRIM} {
    to_spine $net [expr {$last_x + $mirror_strip + 0.2}] [expr {$mirror_y + $mirror_track($net)}]
}
set vdd_y [expr {$mirror_y + $mirror_track(VDD)}]
to_spine VDD [expr {$nx1 + 0.25}] $vdd_y
foreach x [list $nx0 $nx1] { square via1 $x $vdd_y 0.26 }

# one gate bar over both halves, tied to P1's drains through the mirror track
rect m1 [expr {$first - 4.125}] [expr {$mirror_y + $g0}] [expr {$last_x + 4.125}] [expr {$mirror_y + $g1}]
set gate_via [expr {($g0 + $g1) / 2}]
strip_via $first [expr {$mirror_y + $gate_via}]
rect m2 [expr {$first - 0.16}] [expr {$mirror_y + $mirror_track(mirror)}] [expr {$first + 0.16}] [expr {$mirror_y + $gate_via + 0.16}]

for {set i 0} {$i < $count} {incr i} {
    set role [lindex $mirror_pattern $i]
    set x [expr {$mirror_x0 + $i * $mirror_pitch}]
    place ot_alpha_[expr {$role eq "dummy" ? "mirror_dummy" : [string tolower $role]}] $x $mirror_y
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 4.405}] [expr {$mirror_y - 1.18}] [expr {$x + 4.405}] [expr {$mirror_y + $g1}]
        strip_via $x $vdd_y
        continue
    }
    foreach dx [list -$mirror_strip $mirror_strip] { strip_via [expr {$x + $dx}] $vdd_y }
    strip_via $x [expr {$mirror_y + $mirror_track([expr {$role eq "P1" ? "mirror" : "ITRIM"}])}]
}
ntap_ring $nx0 $ny0 $nx1 $ny1

# ---- dV0 source devices ----

foreach name {XM1 XM2 XM3} { place $device($name) $bias_x($name) $bias_y }
proc bias_via {name dx net} {
    strip_via [expr {$::bias_x($name) + $dx}] [expr {$::bias_y + $::bias_track($net)}]
}

# XM1: diode on IB_D1, source down to the tap strip
set x $bias_x(XM1)
rect m1 [expr {$x - 2.26}] [expr {$bias_y + 0.8}] [expr {$x - 1.7}] [expr {$bias_y + 1.235}]
bias_via XM1 -2.145 IB_D1
rect m1 [expr {$x + 2.03}] [expr {[lindex $tap_strips 2] + 0.55}] [expr {$x + 2.26}] [expr {$bias_y + 0.845}]

# XM2: drain on VDD, source on IB_D2, gate bar over to XM1's gate
set x $bias_x(XM2)
rect m1 [expr {$x - 2.415}] [expr {$bias_y + 5.005}] [expr {$x + 2.415}] [expr {$bias_y + 5.235}]
rect m1 [expr {$bias_x(XM1) - 0.15}] [expr {$bias_y + 5.005}] [expr {$x - 2.415}] [expr {$bias_y + 5.235}]
rect m1 [expr {$bias_x(XM1) - 0.15}] [expr {$bias_y + 1.1}] [expr {$bias_x(XM1) + 0.15}] [expr {$bias_y + 5.235}]
foreach dx {-2.58 0 2.58} { bias_via XM2 $dx IB_D2 }
foreach dx {-1.29 1.29} { bias_via XM2 $dx VDD }

# XM3: diode on IB_D3, sources on IB_D2
set x $bias_x(XM3)
rect m1 [expr {$x - 4.125}] [expr {$bias_y + 2.005}] [expr {$x + 4.125}] [expr {$bias_y + 2.235}]
rect m1 [expr {$x - 0.115}] [expr {$bias_y + 1.8}] [expr {$x + 0.115}] [expr {$bias_y + 2.1}]
bias_via XM3 0 IB_D3
foreach dx {-4.29 4.29} { bias_via XM3 $dx IB_D2 }

foreach {net right} [list VDD [expr {$bias_x(XM2) + 1.5}] IB_D1 [expr {$bias_x(XM1) - 1.9}] \
        IB_D3 [expr {$bias_x(XM3) + 0.3}] IB_D2 [expr {$bias_x(XM3) + 4.5}]] {
    to_spine $net $right [expr {$bias_y + $bias_track($net)}]
}

# ---- substrate ----

foreach y $tap_strips { tap_strip $y }
tap_ring

# ---- spines ----

set edge [expr {$ry0 - $pin_depth}]
foreach net [array names spine_x] {
    set x $spine_x($net)
    set ys $spine_vias($net)
    if {[llength $ys] == 0} { error "spine $net connects nothing" }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$net ni {gate_b mirror}} { set y0 [expr {$edge + 0.2}] }
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    foreach y $ys { square via2 $x $y 0.28 }
}

# ---- ports along the bottom edge, in the schematic's order ----

set index 1
foreach net {VDD VSS IB_A IB_D1 IB_D2 IB_D3 ITRIM} {
    if {$net eq "VSS"} {
        lassign $vss_pin x0 x1
        pin VSS $index m1 $x0 $edge $x1 [expr {$ry0 + 0.5}] inout ground
    } else {
        set x $spine_x($net)
        pin $net $index m3 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $ry0 inout [expr {$net eq "VDD" ? "power" : "signal"}]
    }
    incr index
}

select top cell
puts "ot_alpha: [expr {$rx1 - $rx0}] x [expr {$ry1 - $edge}] um"
gds write ot_alpha
lef write ot_alpha
quit -noprompt
