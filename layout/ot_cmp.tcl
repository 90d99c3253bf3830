# ot_cmp: window comparator, cross-coupled input pair, interdigitated lvt mirror and inverter
# Run by `make layout` from build/layout, where it writes ot_cmp.gds and ot_cmp.lef and quits.

# input pair: two rows of W=20 units (two 10 um fingers each), A B over B A, a dummy finger at each end
set pair_rows {{inp inn} {inn inp}}
set pair_x {0.0 8.0}
set pair_dummy_x {-6.3 14.3}
set pair_row_y {0.0 13.0}

# mirror row: single W=4 fingers, one orientation (drain left), dummies at the ends, then M5
set mirror_pattern {pdummy diode output output diode pdummy}
set mirror_pitch 5.6
set mirror_y 27.0
set inverter_p_x 33.0
set inverter_n_at {20.0 -1.0}

# generator geometry about each device's origin (um): strip is the S/D m1 strip's centre offset,
# bar the gate contact's m1 below the diffusion
set unit_strip 3.29
set unit_bar {-3.125 -5.235 3.125 -5.005}
set unit_diff {-4.845 5.155}
set dummy_strip 1.645
set dummy_bar {-1.48 -5.235 1.48 -5.005}
set mirror_finger_strip 2.145
set mirror_finger_bar {-1.98 -2.255 1.98 -2.025}
set mirror_finger_diff {-1.82 2.18}
set inverter_p_strip 0.395
set inverter_p_bar_y -2.14
set inverter_n_strip 1.145
set inverter_n_diff {-0.055 0.365}
set inverter_n_bar_y -0.33

# m2 tracks, relative to a row's device origin
array set pair_track {VSS 4.2 IB 3.4 STAGE 2.6 MIRROR 1.8 OUT 1.0 INP -6.0 INN -6.8}
array set mirror_track {VDD 1.6 STAGE 0.8 MIRROR 0.0 OUT -0.8 GATE -3.0}
set track_half 0.16

# tap rings (inner edges) and the n-well's margin round its ring
set pring {-9.0 -8.0 23.0 19.0}
set nring {-3.5 23.0 35.0 30.5}
set ring_width 1.0
set well_over 0.4

# m3 spines right of both rings: two inner nets, then the ports in the schematic's order
set spine_x0 38.0
set spine_pitch 1.0
set spine_order {STAGE MIRROR VDD VSS INP INN IB OUT}
set top 32.5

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

# a track runs from its leftmost via to its net's spine
proc track {net y x0} {
    global track_half spine_vias
    rect m2 [expr {$x0 - 0.3}] [expr {$y - $track_half}] [expr {[spine_x $net] + 0.3}] [expr {$y + $track_half}]
    lappend spine_vias($net) $y
}

# via1 on a vertical S/D strip
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.26
}

# m1 stub from a pad to a track, with its via1
proc stub {x from y} {
    set end [expr {$from > $y ? $y - $::track_half : $y + $::track_half}]
    rect m1 [expr {$x - 0.16}] [expr {min($from, $end)}] [expr {$x + 0.16}] [expr {max($from, $end)}]
    square via1 $x $y 0.26
}

# tap ring of the given implant, 1 um wide, contacts on its outer half and mcon on its inner half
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

# ---- devices ----

set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 3 nf 2 guard 0 topc 0 botc 1 full_metal 1]
set dummy_finger [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 3 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set mirror_finger [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 4 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 2 nf 1 guard 0 topc 0 botc 1 full_metal 1]

# wrappers name each device's role in the GDS
foreach {wrapper device} [list ot_cmp_inp $unit ot_cmp_inn $unit ot_cmp_ndummy $dummy_finger \
        ot_cmp_diode $mirror_finger ot_cmp_output $mirror_finger ot_cmp_pdummy $mirror_finger \
        ot_cmp_inverter_p $inverter_p ot_cmp_inverter_n $inverter_n] {
    load $wrapper -silent
    place $device 0 0
}

load ot_cmp -silent
foreach net $spine_order { set spine_vias($net) {} }

# ---- input pair ----

foreach row $pair_rows y $pair_row_y {
    lassign $unit_bar bx0 by0 bx1 by1

    foreach role $row x $pair_x {
        place ot_cmp_$role $x $y
        set drain [expr {$role eq "inp" ? "STAGE" : "MIRROR"}]
        strip_via [expr {$x - $unit_strip}] [expr {$y + $pair_track(IB)}]
        strip_via [expr {$x + $unit_strip}] [expr {$y + $pair_track(IB)}]
        strip_via $x [expr {$y + $pair_track($drain)}]

        # the two finger bars joined under the drain strip, then down to the gate track
        rect m1 [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]
        stub $x [expr {$y + $by1}] [expr {$y + $pair_track([string toupper $role])}]
    }

    # dummies: every terminal on VSS
    lassign $dummy_bar fx0 fy0 fx1 fy1
    foreach x $pair_dummy_x {
        place ot_cmp_ndummy $x $y
        rect m1 [expr {$x - $dummy_strip - 0.115}] [expr {$y + $fy0}] \
            [expr {$x + $dummy_strip + 0.115}] [expr {$y + [lindex $unit_diff 0] + 0.3}]
        strip_via [expr {$x - $dummy_strip}] [expr {$y + $pair_track(VSS)}]
        strip_via [expr {$x + $dummy_strip}] [expr {$y + $pair_track(VSS)}]
    }

    set first [expr {[lindex $pair_x 0] - $unit_strip}]
    track IB [expr {$y + $pair_track(IB)}] $first
    track STAGE [expr {$y + $pair_track(STAGE)}] [lindex $pair_x [lsearch $row inp]]
    track MIRROR [expr {$y + $pair_track(MIRROR)}] [lindex $pair_x [lsearch $row inn]]
    track INP [expr {$y + $pair_track(INP)}] [lindex $pair_x [lsearch $row inp]]
    track INN [expr {$y + $pair_track(INN)}] [lindex $pair_x [lsearch $row inn]]

    # VSS lands on the ring at both sides
    set vss [expr {$y + $pair_track(VSS)}]
    set ring_left [expr {[lindex $pring 0] - $ring_width / 2}]
    set ring_right [expr {[lindex $pring 2] + $ring_width / 2}]
    track VSS $vss $ring_left
    square via1 $ring_left $vss 0.26
    square via1 $ring_right $vss 0.26
}

# ---- inverter nfet: drain to OUT, source to VSS, gate up through the channel to STAGE ----

lassign $inverter_n_at nx ny
place ot_cmp_inverter_n $nx $ny
set strip_top [expr {$ny + [lindex $inverter_n_diff 1] - 0.1}]
set drain_x [expr {$nx - $inverter_n_strip}]
set source_x [expr {$nx + $inverter_n_strip}]
set out_y [expr {[lindex $pair_row_y 0] + $pair_track(OUT)}]
set vss_y [expr {[lindex $pair_row_y 0] + $pair_track(VSS)}]
set stage_y [expr {[lindex $pair_row_y 0] + $pair_track(STAGE)}]
stub $drain_x $strip_top $out_y
stub $source_x $strip_top $vss_y
stub $nx [expr {$ny + $inverter_n_bar_y}] $stage_y
track OUT $out_y $drain_x

# ---- mirror and inverter pfet ----

set count [llength $mirror_pattern]
lassign $mirror_finger_bar px0 py0 px1 py1
set y $mirror_y
for {set i 0} {$i < $count} {incr i} {
    set role [lindex $mirror_pattern $i]
    set x [expr {$i * $mirror_pitch}]
    place ot_cmp_$role $x $y
    set drain_x [expr {$x - $mirror_finger_strip}]
    set source_x [expr {$x + $mirror_finger_strip}]
    switch $role {
        diode {
            # drain down onto the shared gate bar
            rect m1 [expr {$drain_x - 0.115}] [expr {$y + $py0}] [expr {$drain_x + 0.115}] \
                [expr {$y + [lindex $mirror_finger_diff 0] + 0.1}]
            strip_via $drain_x [expr {$y + $mirror_track(MIRROR)}]
            strip_via $source_x [expr {$y + $mirror_track(VDD)}]
        }
        output {
            strip_via $drain_x [expr {$y + $mirror_track(STAGE)}]
            strip_via $source_x [expr {$y + $mirror_track(VDD)}]
        }
        pdummy {
            rect m1 [expr {$drain_x - 0.115}] [expr {$y + $py0}] [expr {$source_x + 0.115}] \
                [expr {$y + [lindex $mirror_finger_diff 0] + 0.3}]
            strip_via $drain_x [expr {$y + $mirror_track(VDD)}]
            strip_via $source_x [expr {$y + $mirror_track(VDD)}]
        }
    }
}

# one gate bar across the four mirror fingers
set first [expr {1 * $mirror_pitch}]
set last [expr {($count - 2) * $mirror_pitch}]
rect m1 [expr {$first - $mirror_finger_strip - 0.115}] [expr {$y + $py0}] [expr {$last + $px1}] [expr {$y + $py1}]

set x $inverter_p_x
place ot_cmp_inverter_p $x $y
strip_via [expr {$x - $inverter_p_strip}] [expr {$y + $mirror_track(OUT)}]
strip_via [expr {$x + $inverter_p_strip}] [expr {$y + $mirror_track(VDD)}]
stub $x [expr {$y + $inverter_p_bar_y}] [expr {$y + $mirror_track(GATE)}]

track STAGE [expr {$y + $mirror_track(STAGE)}] [expr {2 * $mirror_pitch - $mirror_finger_strip}]
track MIRROR [expr {$y + $mirror_track(MIRROR)}] [expr {$mirror_pitch - $mirror_finger_strip}]
track OUT [expr {$y + $mirror_track(OUT)}] [expr {$x - $inverter_p_strip}]
track STAGE [expr {$y + $mirror_track(GATE)}] $x

set vdd [expr {$y + $mirror_track(VDD)}]
set ring_left [expr {[lindex $nring 0] - $ring_width / 2}]
set ring_right [expr {[lindex $nring 2] + $ring_width / 2}]
track VDD $vdd $ring_left
square via1 $ring_left $vdd 0.26
square via1 $ring_right $vdd 0.26

# ---- rings and well ----

tap_ring psd psc {*}$pring
tap_ring nsd nsc {*}$nring
lassign $nring wx0 wy0 wx1 wy1
set margin [expr {$ring_width + $well_over}]
rect nwell [expr {$wx0 - $margin}] [expr {$wy0 - $margin}] [expr {$wx1 + $margin}] [expr {$wy1 + $margin}]

# ---- spines, up to the top edge for the ports ----

foreach net $spine_order {
    set x [spine_x $net]
    set ys $spine_vias($net)
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {$net in {STAGE MIRROR} ? [tcl::mathfunc::max {*}$ys] + 0.2 : $top}]
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] $y1
    foreach y $ys { square via2 $x $y 0.28 }
}

set index 1
foreach {net class use} {VDD inout power VSS inout ground INP input signal INN input signal
        IB inout signal OUT output signal} {
    set x [spine_x $net]
    box values [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$top - 0.6}]]um [on_grid [expr {$x + 0.2}]]um [on_grid $top]um
    label $net c m3
    port make $index
    port class $class
    port use $use
    incr index
}

select top cell
puts "ot_cmp: [format %.2f [expr {[box width] * 0.005}]] x [format %.2f [expr {[box height] * 0.005}]] um"
gds write ot_cmp
lef write ot_cmp
quit -noprompt
