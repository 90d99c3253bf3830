# ot_trim: one side's binary-weighted trim legs, 63 units on a 7 x 9 grid inside a ring of dummies
# Run by `make layout` from build/layout, where it writes ot_trim.gds and quits.

# Unit grid, bottom row first, leg number per cell. Leg 5 holds the even cells of a checkerboard
# and legs 0 to 4 the odd ones, every leg point-symmetric about leg 0 at the centre.
set legs {
    {5 3 5 4 5 4 5}
    {3 5 4 5 4 5 4}
    {5 2 5 4 5 2 5}
    {4 5 3 5 3 5 4}
    {5 1 5 0 5 1 5}
    {4 5 3 5 3 5 4}
    {5 2 5 4 5 2 5}
    {4 5 4 5 4 5 3}
    {5 4 5 4 5 3 5}
}

# one dummy row and column on every side of the units
set rows 11
set columns 9
set pitch_x 42.0
set pitch_y 6.6

# unit geometry as the generator draws it (um, about the unit's origin): c, m and VSS pads at
# -pad_x, 0 and +pad_x, gate contacts along the top
set pad_x 20.29
set pad_bottom -0.3
set gate_bar {-20.125 0.255 20.125 0.485}
set dummy_plate {-20.405 -0.405 20.405 0.485}

# channel under each row: VSS on slot 0, then c and m of up to three legs, tap strip below
set track_top -1.0
set track_pitch 0.6
set track_half 0.16
set tap_strip {-5.85 -5.35}

# cascodes and switches under the array: device origins, their pads and gates, and the buses
set cascode_y -8.0
set cascode_pad {-0.845 1.155}
set cascode_gate {-1.235 -1.005}
set finger_pitch 1.29
set switch_y -11.0
set switch_pad_x 0.395
set switch_gate_bottom -0.735
set pad_middle 0.155
set cbus {1.4 1.72}
set sbus {-1.9 -1.58}
set out_bus {-12.3 -11.98}
set en_pad {-12.9 -12.5}
set cascode_gap 3.0
set leg0_x 330.0

# substrate ring, outer edges
set ring {-23.6 -14.4 368.2 68.2}
set ring_width 1.0

# spines right of the array, nearest first (m0 and m1 stay within one row and need none)
set spine_x0 358.0
set spine_pitch 0.8
set spine_order {VBN c5 m5 c4 m4 c3 m3 c2 m2 c1 c0}

# ---- drawing helpers ----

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

# a device pad is narrower than via1, so m1 is widened around it
proc pad_via {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}

proc place {cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc pin {name index layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc track_y {row slot} { return [expr {[unit_y $row] + $::track_top - $slot * $::track_pitch}] }
proc spine_x {net} { return [expr {$::spine_x0 + [lsearch $::spine_order $net] * $::spine_pitch}] }

proc track {x0 x1 y} {
    rect m2 $x0 [expr {$y - $::track_half}] $x1 [expr {$y + $::track_half}]
}

# m1 stub from a pad to a track, with its via1
proc stub {x from y} {
    set end [expr {$from > $y ? $y - $::track_half : $y + $::track_half}]
    rect m1 [expr {$x - 0.16}] [expr {min($from, $end)}] [expr {$x + 0.16}] [expr {max($from, $end)}]
    square via1 $x $y 0.26
}

# ---- units, rows and legs ----

# every terminal of a dummy on one m1 plate, tied down to VSS
proc dummy_unit {x y vss} {
    lassign $::dummy_plate x0 y0 x1 y1
    rect m1 [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    stub $x [expr {$y + $::pad_bottom}] $vss
}

# c and m pads down to the leg's tracks (no m track for leg 0), the B source to VSS
proc leg_unit {x y c_track m_track vss} {
    set from [expr {$y + $::pad_bottom}]
    stub [expr {$x - $::pad_x}] $from $c_track
    if {$m_track ne ""} { stub $x $from $m_track }
    stub [expr {$x + $::pad_x}] $from $vss
}

# one row of the grid with its channel, noting where each spine meets its tracks
proc row {i} {
    global cell columns ring ring_width gate_bar spine_order spine_vias
    set y [unit_y $i]

    set present {}
    for {set j 0} {$j < $columns} {incr j} {
        if {$cell($i,$j) ne "dummy" && [lsearch $present $cell($i,$j)] < 0} { lappend present $cell($i,$j) }
    }
    set present [lsort -integer -decreasing $present]
    foreach leg $present {
        set slot($leg) [expr {1 + 2 * [lsearch $present $leg]}]
        set reach_c($leg) {}
        set reach_m($leg) {}
    }

    # VSS track from ring to ring
    lassign $ring rx0 ry0 rx1 ry1
    set vss [track_y $i 0]
    track [expr {$rx0 + 0.2}] [expr {$rx1 - 0.2}] $vss
    square via1 [expr {$rx0 + $ring_width / 2}] $vss 0.26
    square via1 [expr {$rx1 - $ring_width / 2}] $vss 0.26

    for {set j 0} {$j < $columns} {incr j} {
        set x [unit_x $j]
        set leg $cell($i,$j)
        if {$leg eq "dummy"} {
            dummy_unit $x $y $vss
            continue
        }
        set m_track [expr {$leg == 0 ? "" : [track_y $i [expr {$slot($leg) + 1}]]}]
        leg_unit $x $y [track_y $i $slot($leg)] $m_track $vss
        lappend reach_c($leg) [expr {$x - $::pad_x}]
        lappend reach_m($leg) $x
    }
    if {$present eq {}} return

    # gate bar over the row's units, VBN on m2 above it out to the spine
    lassign $gate_bar gx0 gy0 gx1 gy1
    set first [unit_x 1]
    set last [unit_x [expr {$columns - 2}]]
    rect m1 [expr {$first + $gx0}] [expr {$y + $gy0}] [expr {$last + $gx1}] [expr {$y + $gy1}]
    rect m2 [expr {$first - 0.3}] [expr {$y + $gy0 - 0.03}] [expr {[spine_x VBN] + 0.3}] [expr {$y + $gy1 + 0.06}]
    for {set j 1} {$j < $columns - 1} {incr j} {
        set x [unit_x $j]
        rect m1 [expr {$x - 0.16}] [expr {$y + $gy0}] [expr {$x + 0.16}] [expr {$y + $gy0 + 0.29}]
        rect via1 [expr {$x - 0.13}] [expr {$y + $gy0}] [expr {$x + 0.13}] [expr {$y + $gy0 + 0.26}]
    }
    lappend spine_vias(VBN) [expr {$y + ($gy0 + $gy1 + 0.03) / 2}]

    # leg tracks out to their spines
    foreach leg $present {
        set cy [track_y $i $slot($leg)]
        track [expr {[tcl::mathfunc::min {*}$reach_c($leg)] - 0.16}] [expr {[spine_x c$leg] + 0.3}] $cy
        lappend spine_vias(c$leg) $cy
        if {$leg == 0} continue
        set my [track_y $i [expr {$slot($leg) + 1}]]
        set start [expr {[tcl::mathfunc::min {*}$reach_m($leg)] - 0.16}]
        if {[lsearch $spine_order m$leg] >= 0} {
            track $start [expr {[spine_x m$leg] + 0.3}] $my
            lappend spine_vias(m$leg) $my
        } else {
            track $start [expr {[tcl::mathfunc::max {*}$reach_m($leg)] + 0.16}] $my
        }
    }
}

# cascode k at x with its switch below: sources (even pads) up to the c bus and on to the bottom
# channel, drains (odd pads) down to the s bus, switch drain to OUT and gate to its pin
proc cascode_leg {k x cascode switch} {
    global cascode_y switch_y finger_pitch cascode_pad pad_middle cbus sbus out_bus en_pad
    global switch_pad_x switch_gate_bottom spine_vias
    set nf [expr {1 << $k}]
    place $cascode $x $cascode_y
    place $switch $x $switch_y

    lassign $cbus cb0 cb1
    lassign $sbus sb0 sb1
    set first [expr {$x - $nf * $finger_pitch / 2}]
    set last [expr {$x + $nf * $finger_pitch / 2}]
    rect m1 [expr {$first - 0.115}] [expr {$cascode_y + $cb0}] [expr {$last + 0.115}] [expr {$cascode_y + $cb1}]
    set s_left [expr {$x - $switch_pad_x - 0.16}]
    set s_right [expr {$x - $switch_pad_x + 0.16}]
    set via_y [expr {$cascode_y + $pad_middle}]
    for {set n 0} {$n <= $nf} {incr n} {
        set px [expr {$first + $n * $finger_pitch}]
        if {$n % 2 == 0} {
            rect m1 [expr {$px - 0.115}] [expr {$cascode_y + [lindex $cascode_pad 1] - 0.05}] \
                [expr {$px + 0.115}] [expr {$cascode_y + $cb0 + 0.05}]
        } else {
            pad_via $px $via_y
            rect m2 [expr {$px - 0.16}] [expr {$cascode_y + $sb0}] [expr {$px + 0.16}] [expr {$via_y + 0.13}]
            set s_left [expr {min($s_left, $px - 0.16)}]
            set s_right [expr {max($s_right, $px + 0.16)}]
        }
    }
    rect m2 $s_left [expr {$cascode_y + $sb0}] $s_right [expr {$cascode_y + $sb1}]

    set cy [track_y 0 [expr {$k + 1}]]
    stub $first [expr {$cascode_y + $cb0}] $cy
    track [expr {$first - 0.16}] [expr {[spine_x c$k] + 0.3}] $cy
    lappend spine_vias(c$k) $cy

    set pad_y [expr {$switch_y + $pad_middle}]
    set source_x [expr {$x - $switch_pad_x}]
    set drain_x [expr {$x + $switch_pad_x}]
    pad_via $source_x $pad_y
    rect m2 [expr {$source_x - 0.16}] [expr {$pad_y - 0.13}] [expr {$source_x + 0.16}] [expr {$cascode_y + $sb1}]
    pad_via $drain_x $pad_y
    rect m2 [expr {$drain_x - 0.16}] [lindex $out_bus 0] [expr {$drain_x + 0.16}] [expr {$pad_y + 0.13}]
    lassign $en_pad e0 e1
    rect m1 [expr {$x - 0.115}] $e1 [expr {$x + 0.115}] [expr {$switch_y + $switch_gate_bottom + 0.1}]
    rect m1 [expr {$x - 0.2}] $e0 [expr {$x + 0.2}] $e1
}

# ---- substrate ----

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

# tap strip across a channel, joined to the ring on li
proc tap_strip {i} {
    lassign $::ring x0 y0 x1 y1
    lassign $::tap_strip t0 t1
    set y [unit_y $i]
    rect psd $x0 [expr {$y + $t0}] $x1 [expr {$y + $t1}]
    rect li $x0 [expr {$y + $t0}] $x1 [expr {$y + $t1}]
    set mid [expr {$y + ($t0 + $t1) / 2}]
    rect psc [expr {$x0 + $::ring_width}] [expr {$mid - 0.085}] [expr {$x1 - $::ring_width}] [expr {$mid + 0.085}]
}

# ---- devices ----

# the unit's A and B segments in series on one diffusion: c, then m between the gates, then VSS
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 20 nf 2 guard 0 topc 1 botc 0 full_metal 1]
foreach wrapper {ot_trim_leg0 ot_trim_leg1 ot_trim_leg2 ot_trim_leg3 ot_trim_leg4 ot_trim_leg5 ot_trim_dummy} {
    load $wrapper -silent
    place $unit 0 0
}

set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1]
for {set k 0} {$k < 6} {incr k} {
    set cascode($k) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 2 l 1 nf [expr {1 << $k}] guard 0 topc 0 botc 1 full_metal 1]
}

load ot_trim -silent

# ---- grid and leg sizes ----

for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set r [expr {$i - 1}]
        set c [expr {$j - 1}]
        if {$r < 0 || $r >= [llength $legs] || $c < 0 || $c >= [llength [lindex $legs 0]]} {
            set cell($i,$j) dummy
        } else {
            set cell($i,$j) [lindex $legs $r $c]
        }
    }
}

for {set k 0} {$k < 6} {incr k} { set count($k) 0 }
foreach key [array names cell] {
    set leg $cell($key)
    if {$leg eq "dummy"} continue
    incr count($leg)
}
for {set k 0} {$k < 6} {incr k} {
    if {$count($k) != (1 << $k)} { error "leg $k has $count($k) units, not [expr {1 << $k}]" }
}

# ---- array ----

foreach net $spine_order { set spine_vias($net) {} }

for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set leg $cell($i,$j)
        place [expr {$leg eq "dummy" ? "ot_trim_dummy" : "ot_trim_leg$leg"}] [unit_x $j] [unit_y $i]
    }
    row $i
    tap_strip $i
}

# ---- cascodes and switches, leg 5 on the left ----

set x $leg0_x
for {set k 0} {$k < 6} {incr k} {
    set half($k) [expr {(1 << $k) * $finger_pitch / 2 + 0.3}]
    if {$k > 0} { set x [expr {$x - $half([expr {$k - 1}]) - $cascode_gap - $half($k)}] }
    set xc($k) $x
    cascode_leg $k $x $cascode($k) $switch
}

# VCN gate bar across every cascode, OUT bus under every switch
set left [expr {$xc(5) - $half(5) - 2.0}]
lassign $cascode_gate g0 g1
rect m1 $left [expr {$cascode_y + $g0}] [expr {$xc(0) + $half(0)}] [expr {$cascode_y + $g1}]
lassign $out_bus ob0 ob1
rect m2 [expr {$xc(5) - 2.0}] $ob0 [expr {$xc(0) + $switch_pad_x + 0.16}] $ob1

# ---- spines ----

foreach net $spine_order {
    set x [spine_x $net]
    set ys $spine_vias($net)
    if {[llength $ys] == 0} { error "spine $net connects nothing" }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$net eq "VBN"} { set y0 [lindex $en_pad 0] }
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    foreach y $ys { square via2 $x $y 0.28 }
}

tap_ring

# ---- ports, in the schematic's order ----

lassign $ring rx0 ry0
set vbn_x [spine_x VBN]
set en_bottom [lindex $en_pad 0]
pin VSS 1 m1 $rx0 [expr {$ry0 + 2}] [expr {$rx0 + $ring_width}] [expr {$ry0 + 3}]
pin OUT 2 m2 [expr {$xc(5) - 2.0}] $ob0 [expr {$xc(5) - 1.0}] $ob1
pin VBN 3 m3 [expr {$vbn_x - 0.2}] [expr {$en_bottom - 0.2}] [expr {$vbn_x + 0.2}] [expr {$en_bottom + 0.4}]
pin VCN 4 m1 $left [expr {$cascode_y + $g0}] [expr {$left + 1.0}] [expr {$cascode_y + $g1}]
for {set k 5} {$k >= 0} {incr k -1} {
    pin EN\[$k\] [expr {10 - $k}] m1 [expr {$xc($k) - 0.2}] $en_bottom [expr {$xc($k) + 0.2}] [lindex $en_pad 1]
}

select top cell
gds write ot_trim
quit -noprompt
