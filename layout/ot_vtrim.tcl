# ot_vtrim: VREF replica's trim sinks, 25 units on a 5 x 5 grid inside a ring of dummies
# Run by `make layout` from build/layout, where it writes ot_vtrim.gds and ot_vtrim.lef and quits.

# Unit grid, bottom row first, device per cell. Legs 0 to 3 are point-symmetric about leg 2 at
# the centre. Legs 4 and 5 have odd counts: they split the cells just below and above the
# centre, and leg 4 takes the top of the right column from leg 5, which puts both centroids back
# on the centre. A stack keeps its devices in one row, except leg 0's, which crosses once.
set grid {
    {MU5_7 MU4_0_0 MU4_0_1 MU5_0_0 MU5_0_1}
    {MU4_2 MU0_0_2 MU4_3 MU0_0_3 MU5_1}
    {MU3_0 MU1_0_0 MU2_0 MU1_0_1 MU3_1}
    {MU5_2 MU0_0_0 MU5_3 MU0_0_1 MU5_6}
    {MU5_4 MU5_5 MU4_1_0 MU4_1_1 MU4_4}
}

# drain and source of every unit, as in the schematic; every unit has its drain on the left
array set terminals {
    MU0_0_0 {leg0_s leg0_s0_1}   MU0_0_1 {leg0_s0_1 leg0_s0_2}
    MU0_0_2 {leg0_s0_2 leg0_s0_3} MU0_0_3 {leg0_s0_3 VSS}
    MU1_0_0 {leg1_s leg1_s0_1}   MU1_0_1 {leg1_s0_1 VSS}
    MU2_0 {leg2_s VSS}
    MU3_0 {leg3_s VSS}           MU3_1 {leg3_s VSS}
    MU4_0_0 {leg4_s leg4_s0_1}   MU4_0_1 {leg4_s0_1 VSS}
    MU4_1_0 {leg4_s leg4_s1_1}   MU4_1_1 {leg4_s1_1 VSS}
    MU4_2 {leg4_s VSS}           MU4_3 {leg4_s VSS}           MU4_4 {leg4_s VSS}
    MU5_0_0 {leg5_s leg5_s0_1}   MU5_0_1 {leg5_s0_1 VSS}
    MU5_1 {leg5_s VSS} MU5_2 {leg5_s VSS} MU5_3 {leg5_s VSS} MU5_4 {leg5_s VSS}
    MU5_5 {leg5_s VSS} MU5_6 {leg5_s VSS} MU5_7 {leg5_s VSS}
}

# one dummy row and column on every side of the units
set rows 7
set columns 7
set pitch_x 21.5
set pitch_y 6.0

# unit geometry as the generator draws it (um, about the unit's origin)
set pad_x 10.145
set pad_bottom -0.3
set gate_bar {-9.98 0.255 9.98 0.485}
set dummy_plate {-10.405 -0.405 10.405 0.485}

# channel under each row: VSS on slot 0, then the row's other nets, tap strip below
set track_top -1.0
set track_pitch 0.6
set track_half 0.16
set tap_strip {-4.85 -4.35}

# switches and antenna diodes under the array, in the pins' order; OUT and the leg tracks above them
set switch_order {N5 N4 N3 N2 N1 N0 R5 R4 R3 R2 R1 R0}
set switch_x0 15.0
set switch_pitch 9.0
set switch_y -11.0
set switch_pad_x 0.395
set switch_pad_top 0.655
set switch_gate {-0.735 -0.505}
set diode_y -13.0
set diode_ring 0.735
set en_via_y -11.95
set switch_track_top -5.6

# substrate ring, outer edges, and the pins below it
set ring {-24.0 -16.0 141.5 38.0}
set ring_width 1.0
set pin_depth 1.0

# spines left of the array, nearest first
set spine_x0 -12.5
set spine_pitch 0.8
set spine_order {leg0_s0_2 leg5_s leg4_s leg3_s leg2_s leg1_s leg0_s VBN}
set out_x -21.8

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

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc track_y {row slot} { return [expr {[unit_y $row] + $::track_top - $slot * $::track_pitch}] }
proc spine_x {net} { return [expr {$::spine_x0 - [lsearch $::spine_order $net] * $::spine_pitch}] }
proc switch_x {name} { return [expr {$::switch_x0 + [lsearch $::switch_order $name] * $::switch_pitch}] }
proc switch_track_y {net} {
    set slot [expr {$net eq "OUT" ? 6 : [string index $net 3]}]
    return [expr {$::switch_track_top - $slot * $::track_pitch}]
}

proc track {x0 x1 y} {
    rect m2 $x0 [expr {$y - $::track_half}] $x1 [expr {$y + $::track_half}]
}

# m1 stub from a pad to a track, with its via1
proc stub {x from y} {
    set end [expr {$from > $y ? $y - $::track_half : $y + $::track_half}]
    rect m1 [expr {$x - 0.16}] [expr {min($from, $end)}] [expr {$x + 0.16}] [expr {max($from, $end)}]
    square via1 $x $y 0.26
}

# ---- rows ----

# every terminal of a dummy on one m1 plate, tied down to VSS
proc dummy_unit {x y vss} {
    lassign $::dummy_plate x0 y0 x1 y1
    rect m1 [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    stub $x [expr {$y + $::pad_bottom}] $vss
}

# one row with its channel: drain and source pads down to their tracks, each track out to its
# spine, or across its own reach for a node that stays in the row
proc row {i} {
    global cell columns ring ring_width gate_bar terminals spine_order spine_vias
    set y [unit_y $i]

    lassign $ring rx0 ry0 rx1 ry1
    set vss [track_y $i 0]
    track [expr {$rx0 + 0.2}] [expr {$rx1 - 0.2}] $vss
    square via1 [expr {$rx0 + $ring_width / 2}] $vss 0.26
    square via1 [expr {$rx1 - $ring_width / 2}] $vss 0.26

    set nets {}
    for {set j 0} {$j < $columns} {incr j} {
        set x [unit_x $j]
        set device $cell($i,$j)
        if {$device eq "dummy"} {
            dummy_unit $x $y $vss
            continue
        }
        foreach net $terminals($device) side {-1 1} {
            set pad [expr {$x + $side * $::pad_x}]
            if {$net eq "VSS"} {
                stub $pad [expr {$y + $::pad_bottom}] $vss
                continue
            }
            if {[lsearch $nets $net] < 0} {
                lappend nets $net
                set reach($net) {}
            }
            lappend reach($net) $pad
        }
    }
    if {$nets eq {}} return

    foreach net $nets {
        set ty [track_y $i [expr {1 + [lsearch $nets $net]}]]
        foreach pad $reach($net) { stub $pad [expr {$y + $::pad_bottom}] $ty }
        set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.16}]
        if {[lsearch $spine_order $net] >= 0} {
            track [expr {[spine_x $net] - 0.3}] $right $ty
            lappend spine_vias($net) $ty
        } else {
            track [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.16}] $right $ty
        }
    }

    # gate bar over the row's units, VBN on m2 above it out to the spine
    lassign $gate_bar gx0 gy0 gx1 gy1
    set first [unit_x 1]
    set last [unit_x [expr {$columns - 2}]]
    rect m1 [expr {$first + $gx0}] [expr {$y + $gy0}] [expr {$last + $gx1}] [expr {$y + $gy1}]
    rect m2 [expr {[spine_x VBN] - 0.3}] [expr {$y + $gy0 - 0.03}] [expr {$last + 0.3}] [expr {$y + $gy1 + 0.06}]
    for {set j 1} {$j < $columns - 1} {incr j} {
        set x [unit_x $j]
        rect m1 [expr {$x - 0.16}] [expr {$y + $gy0}] [expr {$x + 0.16}] [expr {$y + $gy0 + 0.29}]
        rect via1 [expr {$x - 0.13}] [expr {$y + $gy0}] [expr {$x + 0.13}] [expr {$y + $gy0 + 0.26}]
    }
    lappend spine_vias(VBN) [expr {$y + ($gy0 + $gy1 + 0.03) / 2}]
}

# ---- switches and antenna diodes ----

# source up to the leg track, drain up to OUT, gate down to its diode and on m2 to the pin
proc switch_leg {name device diode} {
    global switch_y switch_pad_x switch_pad_top switch_gate diode_y en_via_y
    set x [switch_x $name]
    set leg [string index $name 1]
    place $device $x $switch_y
    place $diode $x $diode_y

    set from [expr {$switch_y + $switch_pad_top - 0.3}]
    stub [expr {$x - $switch_pad_x}] $from [switch_track_y leg${leg}_s]
    stub [expr {$x + $switch_pad_x}] $from [switch_track_y OUT]

    lassign $switch_gate g0 g1
    rect m1 [expr {$x - 0.16}] $diode_y [expr {$x + 0.16}] [expr {$switch_y + $g0 + 0.1}]
    square via1 $x $en_via_y 0.26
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

set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 \
    w 0.45 l 0.45 guard 0]

# wrappers name each unit's leg in the GDS; made in memory so that no stale .mag is read
set wrappers {ot_vtrim_dummy}
for {set k 0} {$k < 6} {incr k} { lappend wrappers ot_vtrim_leg$k }
foreach wrapper [concat $wrappers ot_vtrim] { cellname create $wrapper }
foreach wrapper $wrappers {
    load $wrapper -silent
    place $unit 0 0
}

load ot_vtrim -silent

# ---- grid ----

set count 0
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set r [expr {$i - 1}]
        set c [expr {$j - 1}]
        if {$r < 0 || $r >= [llength $grid] || $c < 0 || $c >= [llength [lindex $grid 0]]} {
            set cell($i,$j) dummy
        } else {
            set cell($i,$j) [lindex $grid $r $c]
            incr count
        }
    }
}
if {$count != [array size terminals]} { error "the grid holds $count units, not [array size terminals]" }

# ---- array ----

foreach net $spine_order { set spine_vias($net) {} }

for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set device $cell($i,$j)
        set wrapper [expr {$device eq "dummy" ? "ot_vtrim_dummy" : "ot_vtrim_leg[string index $device 2]"}]
        place $wrapper [unit_x $j] [unit_y $i]
    }
    row $i
    tap_strip $i
}

# ---- switches, diodes and their tracks ----

foreach name $switch_order { switch_leg $name $switch $diode }

set last_switch [switch_x [lindex $switch_order end]]
for {set k 0} {$k < 6} {incr k} {
    set y [switch_track_y leg${k}_s]
    track [expr {[spine_x leg${k}_s] - 0.3}] [expr {[switch_x R$k] - $switch_pad_x + 0.16}] $y
    lappend spine_vias(leg${k}_s) $y
}
set out_y [switch_track_y OUT]
track [expr {$out_x - 0.2}] [expr {$last_switch + $switch_pad_x + 0.16}] $out_y

# diode rings to the substrate ring along their lower side
lassign $ring rx0 ry0 rx1 ry1
rect li $rx0 [expr {$diode_y - $diode_ring}] $rx1 [expr {$diode_y - $diode_ring + 0.17}]

# ---- spines ----

foreach net $spine_order {
    set x [spine_x $net]
    set ys $spine_vias($net)
    if {[llength $ys] == 0} { error "spine $net connects nothing" }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$net eq "VBN"} { set y0 [expr {$ry0 - $pin_depth + 0.2}] }
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    foreach y $ys { square via2 $x $y 0.28 }
}

tap_ring

# ---- ports along the bottom edge, in the schematic's order ----

set edge [expr {$ry0 - $pin_depth}]
pin VSS 1 m1 [expr {$rx0 + 0.2}] $edge [expr {$rx0 + 1.2}] [expr {$ry0 + 0.5}] inout ground
rect m2 [expr {$out_x - 0.2}] $edge [expr {$out_x + 0.2}] [expr {$out_y + 0.16}]
pin OUT 2 m2 [expr {$out_x - 0.2}] $edge [expr {$out_x + 0.2}] $ry0
set vbn_x [spine_x VBN]
pin VBN 3 m3 [expr {$vbn_x - 0.2}] $edge [expr {$vbn_x + 0.2}] $ry0 input
set index 4
foreach name $switch_order {
    set x [switch_x $name]
    rect m2 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$en_via_y + 0.16}]
    set side [string index $name 0]
    set leg [string index $name 1]
    pin EN_${side}\[$leg\] $index m2 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $ry0 input
    incr index
}

select top cell
puts "ot_vtrim: [expr {$rx1 - $rx0}] x [expr {$ry1 - $edge}] um"
gds write ot_vtrim
lef write ot_vtrim
quit -noprompt
