# ot_tia: two-stage Miller TIA with its Rf string, RZ, Cc and Cf
# Run by `make layout` from build/layout, where it writes ot_tia.gds and ot_tia.lef and quits.

# NMOS row (pair and sinks) and PMOS row (mirror and output stage), device centres in um
set nmos_y 7.5
set pmos_y 16.0
set pair_x 26.1
set mirror_x 26.1
set output_x 77.7
set sink_x {60.3 67.3 74.3}

# input pair drains left to right, A = XM1 (INN, MIRROR), B = XM2 (INP, STAGE1); the end
# fingers are dummies
set pair_drains {A B B A A B B A A B B A}
set mirror_drains {A B B A}

# resistor string (24 segments, the end ones dummies), RZ and the two MIM capacitors
set string_x 38.5
set string_y 33.3
set string_pitch 0.83
set rz_x 54.8
set rz_y 33.0
set cf_x 44.8
set cf_y 56.7
set cc_x 80.0
set cc_y 43.3

# vertical runs in the channel between the left and right columns, and the pins' x
set out_x 51.0
set fb_x 52.5
set ib1_x 54.0

# tap rings, centrelines
set nring {2.0 3.0 79.7 11.0}
set pring {2.0 12.885 100.0 19.2}
set well_over 0.385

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

proc pin {name index layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.6
    square m3 $x $y 0.6
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.6
    square m4 $x $y 0.6
    square via3 $x $y 0.32
}

# horizontal and vertical wires, 0.6 um wide
proc hwire {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.3}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y0, $y1) + 0.3}]
}

# tap ring with li, contacts and a continuous m1 ring on top
proc tap_ring {diff cont x0 y0 x1 y1} {
    foreach {layer h} [list $diff 0.205 li 0.165 m1 0.25] {
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }

    # contacts stop short of the corners, where the sides would overlap
    set c 0.085
    set end 0.5
    foreach layer [list $cont mcon] {
        rect $layer [expr {$x0 + $end}] [expr {$y0 - $c}] [expr {$x1 - $end}] [expr {$y0 + $c}]
        rect $layer [expr {$x0 + $end}] [expr {$y1 - $c}] [expr {$x1 - $end}] [expr {$y1 + $c}]
        rect $layer [expr {$x0 - $c}] [expr {$y0 + $end}] [expr {$x0 + $c}] [expr {$y1 - $end}]
        rect $layer [expr {$x1 - $c}] [expr {$y0 + $end}] [expr {$x1 + $c}] [expr {$y1 - $end}]
    }
}

# ---- multi-finger devices ----

# Strip i of an nf-finger device centred at x, as the generator draws it: pitch L + 0.29.
proc strip_x {x nf l i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

# gate pad of finger k, top or bottom: {x0 x1 y0 y1}
proc pad {x y nf l w k side kind} {
    set offset [expr {$kind eq "n" ? 0.16 : 0.205}]
    set x0 [expr {[strip_x $x $nf $l $k] + 0.165}]
    set x1 [expr {[strip_x $x $nf $l [expr {$k + 1}]] - 0.165}]
    set near [expr {$w / 2.0 + $offset}]
    set far [expr {$near + 0.23}]
    if {$side eq "top"} {
        return [list $x0 $x1 [expr {$y + $near}] [expr {$y + $far}]]
    }
    return [list $x0 $x1 [expr {$y - $far}] [expr {$y - $near}]]
}

# m1 bar over the gate pads of fingers first to last
proc gate_bar {x y nf l w first last side kind} {
    lassign [pad $x $y $nf $l $w $first $side $kind] x0 - y0 y1
    lassign [pad $x $y $nf $l $w $last $side $kind] - x1
    rect m1 $x0 $y0 $x1 $y1
}

# strip i joined to the gate bar on one side (a diode, or a dummy's gate)
proc strip_to_bar {x y nf l w i side kind} {
    set sx [strip_x $x $nf $l $i]
    set k [expr {$i == $nf ? $nf - 1 : $i}]
    lassign [pad $x $y $nf $l $w $k $side $kind] - - y0 y1
    set end [expr {$side eq "top" ? $y + $w / 2.0 - 0.06 : $y - $w / 2.0 + 0.06}]
    rect m1 [expr {$sx - 0.115}] [expr {min($end, $y0)}] [expr {$sx + 0.115}] [expr {max($end, $y1)}]
}

# a dummy finger's gate pad joined to its outer strip
proc dummy_gate {x y nf l w k outer side kind} {
    lassign [pad $x $y $nf $l $w $k $side $kind] x0 x1 y0 y1
    set sx [strip_x $x $nf $l $outer]
    rect m1 [expr {min($x0, $sx - 0.115)}] $y0 [expr {max($x1, $sx + 0.115)}] $y1
    strip_to_bar $x $y $nf $l $w $outer $side $kind
}

proc pad_centre {x y nf l w k side kind} {
    lassign [pad $x $y $nf $l $w $k $side $kind] x0 x1 y0 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# ---- devices ----

set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 1.5 nf 26 guard 0 topc 1 botc 1 full_metal 1]
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 2 nf 10 guard 0 topc 1 botc 1 full_metal 1]
set output [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 1.5 nf 24 guard 0 topc 1 botc 1 full_metal 1]
set sink_half [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 2 nf 4 guard 0 topc 1 botc 1 full_metal 1]
set sink_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 2 nf 1 guard 0 topc 1 botc 1 full_metal 1]
set rf_segments [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 20 nx 24]
set rz [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 8 nx 1]
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 45 l 45]
set cf [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 18 l 18]

cellname create ot_tia
load ot_tia -silent

place $pair $pair_x $nmos_y
place $mirror $mirror_x $pmos_y
place $output $output_x $pmos_y
lassign $sink_x sink_a sink_unit_x sink_b
place $sink_half $sink_a $nmos_y
place $sink_unit $sink_unit_x $nmos_y
place $sink_half $sink_b $nmos_y
place $rf_segments $string_x $string_y
place $rz $rz_x $rz_y
place $cc $cc_x $cc_y
place $cf $cf_x $cf_y

# ---- rings and well ----

lassign $nring nx0 ny0 nx1 ny1
lassign $pring px0 py0 px1 py1
tap_ring psd psc $nx0 $ny0 $nx1 $ny1
rect nwell [expr {$px0 - $well_over}] [expr {$py0 - $well_over}] \
    [expr {$px1 + $well_over}] [expr {$py1 + $well_over}]
tap_ring nsd nsc $px0 $py0 $px1 $py1

# ---- input pair ----

# tracks over the fingers
array set pair_track [list MIRROR [expr {$nmos_y + 1.5}] IB1 $nmos_y STAGE1 [expr {$nmos_y - 1.5}]]
set nf 26
set l 1.5
set w 5
set first [strip_x $pair_x $nf $l 0]
set last [strip_x $pair_x $nf $l $nf]
foreach net {MIRROR STAGE1} {
    hwire m2 [expr {$first + 0.3}] [expr {$last - 0.3}] $pair_track($net)
}
hwire m2 [expr {$first + 0.3}] $ib1_x $pair_track(IB1)

# sources and the dummies' outer strips on IB1, drains by the pattern
for {set i 0} {$i <= $nf} {incr i} {
    set sx [strip_x $pair_x $nf $l $i]
    if {$i % 2 == 1 || $i == 0 || $i == $nf} {
        via1 $sx $pair_track(IB1)
    } else {
        set device [lindex $pair_drains [expr {$i / 2 - 1}]]
        via1 $sx $pair_track([expr {$device eq "A" ? "MIRROR" : "STAGE1"}])
    }
}

# dummies: gate, drain and source all on IB1, so they carry no current
dummy_gate $pair_x $nmos_y $nf $l $w 0 0 top n
dummy_gate $pair_x $nmos_y $nf $l $w [expr {$nf - 1}] $nf top n

# gates below: INN on m2 through vias on the A pads, INP on an m1 bar under them
set inp_bar_y [expr {$nmos_y - $w / 2.0 - 0.8}]
set inn_fingers {}
set inp_fingers {}
for {set k 1} {$k < $nf - 1} {incr k} {
    set device [lindex $pair_drains [expr {($k + 1) / 2 - 1}]]
    lassign [pad_centre $pair_x $nmos_y $nf $l $w $k bottom n] cx cy
    if {$device eq "A"} {
        via1 $cx $cy
        lappend inn_fingers $cx
    } else {
        rect m1 [expr {$cx - 0.16}] [expr {$inp_bar_y}] [expr {$cx + 0.16}] [expr {$cy}]
        lappend inp_fingers $cx
    }
}
set inn_y $cy
rect m2 [expr {[lindex $inn_fingers 0] - 0.16}] [expr {$inn_y - 0.16}] \
    [expr {[lindex $inn_fingers end] + 0.16}] [expr {$inn_y + 0.16}]
rect m1 [expr {[lindex $inp_fingers 0] - 0.16}] [expr {$inp_bar_y - 0.15}] \
    [expr {[lindex $inp_fingers end] + 0.16}] [expr {$inp_bar_y + 0.15}]

# ---- PMOS mirror ----

array set mirror_track [list VDD [expr {$pmos_y + 1.2}] MIRROR $pmos_y STAGE1 [expr {$pmos_y - 1.2}]]
set nf 10
set l 2
set w 4
hwire m2 [expr {[strip_x $mirror_x $nf $l 0] + 0.3}] [expr {[strip_x $mirror_x $nf $l $nf] - 0.3}] $mirror_track(MIRROR)
for {set i 0} {$i <= $nf} {incr i} {
    set sx [strip_x $mirror_x $nf $l $i]
    if {$i % 2 == 1 || $i == 0 || $i == $nf} {
        via1 $sx $mirror_track(VDD)
    } else {
        set device [lindex $mirror_drains [expr {$i / 2 - 1}]]
        if {$device eq "A"} {
            via1 $sx $mirror_track(MIRROR)
            strip_to_bar $mirror_x $pmos_y $nf $l $w $i top p
        } else {
            via1 $sx $mirror_track(STAGE1)
        }
    }
}
foreach side {top bottom} {
    gate_bar $mirror_x $pmos_y $nf $l $w 1 [expr {$nf - 2}] $side p
}
dummy_gate $mirror_x $pmos_y $nf $l $w 0 0 top p
dummy_gate $mirror_x $pmos_y $nf $l $w [expr {$nf - 1}] $nf top p

# VDD and STAGE1 run across the whole PMOS row
hwire m2 [expr {$px0 + 0.05}] [expr {$px1 - 0.05}] $mirror_track(VDD)
foreach x [list $px0 $px1] { square via1 $x $mirror_track(VDD) 0.26 }
hwire m2 [expr {[strip_x $mirror_x $nf $l 0] + 0.3}] [expr {[strip_x $output_x 24 1.5 24] - 0.3}] $mirror_track(STAGE1)

# pair drains up to the mirror
set mirror_run [expr {$mirror_x - 1.145}]
set stage1_run [expr {$mirror_x + 1.145}]
vwire m3 $mirror_run $pair_track(MIRROR) $mirror_track(MIRROR)
via2 $mirror_run $pair_track(MIRROR)
via2 $mirror_run $mirror_track(MIRROR)
vwire m3 $stage1_run $pair_track(STAGE1) $mirror_track(STAGE1)
via2 $stage1_run $pair_track(STAGE1)
via2 $stage1_run $mirror_track(STAGE1)

# ---- output stage ----

set nf 24
set l 1.5
set out_track $pmos_y
hwire m2 $out_x [expr {[strip_x $output_x $nf $l $nf] - 0.3}] $out_track
for {set i 0} {$i <= $nf} {incr i} {
    set sx [strip_x $output_x $nf $l $i]
    via1 $sx [expr {$i % 2 == 0 ? $mirror_track(VDD) : $out_track}]
}
foreach side {top bottom} {
    gate_bar $output_x $pmos_y $nf $l $w 0 [expr {$nf - 1}] $side p
}

# gate from the STAGE1 track down to the bottom bar
for {set k 2} {$k < $nf} {incr k 4} {
    lassign [pad_centre $output_x $pmos_y $nf $l $w $k bottom p] cx cy
    via1 $cx $cy
    rect m2 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] $mirror_track(STAGE1)
}

# ---- sinks: XM7 in two halves either side of the XM5 diode ----

set l 2
set w 4
array set sink_track [list VSS [expr {$nmos_y + 1.2}] OUT $nmos_y]
set left [strip_x $sink_a 4 $l 0]
set right [strip_x $sink_b 4 $l 4]
hwire m2 [expr {$left + 0.3}] [expr {$right - 0.3}] $sink_track(OUT)
hwire m2 [expr {$left + 0.3}] [expr {$nx1 - 0.05}] $sink_track(VSS)
square via1 $nx1 $sink_track(VSS) 0.26
foreach x [list $sink_a $sink_b] {
    for {set i 0} {$i <= 4} {incr i} {
        via1 [strip_x $x 4 $l $i] [expr {$i % 2 == 0 ? $sink_track(VSS) : $sink_track(OUT)}]
    }
}
via1 [strip_x $sink_unit_x 1 $l 0] $sink_track(VSS)
strip_to_bar $sink_unit_x $nmos_y 1 $l $w 1 bottom n
foreach side {top bottom} {
    lassign [pad $sink_a $nmos_y 4 $l $w 0 $side n] x0 - y0 y1
    lassign [pad $sink_b $nmos_y 4 $l $w 3 $side n] - x1
    rect m1 $x0 $y0 $x1 $y1
}

# sink drains up to the output stage's drains
set sink_run [expr {$sink_a + 1.145}]
vwire m3 $sink_run $sink_track(OUT) $out_track
via2 $sink_run $sink_track(OUT)
via2 $sink_run $out_track

# ---- Rf string: XRF1 to XRF22 in series, dummies at both ends ----

proc segment_x {i} { return [expr {$::string_x + ($i - 11.5) * $::string_pitch}] }
set contact_top [expr {$string_y + 12.05}]
set contact_bottom [expr {$string_y - 12.05}]
for {set s 1} {$s < 22} {incr s} {
    set x0 [expr {[segment_x $s] - 0.125}]
    set x1 [expr {[segment_x [expr {$s + 1}]] + 0.125}]
    if {$s % 2 == 1} {
        rect m1 $x0 [expr {$contact_top - 0.3}] $x1 $contact_top
    } else {
        rect m1 $x0 $contact_bottom $x1 [expr {$contact_bottom + 0.3}]
    }
}

# dummies tied at both ends to the generator's guard ring, which has li only
foreach {i ring_x} [list 0 [expr {$string_x - 10.285}] 23 [expr {$string_x + 10.285}]] {
    set sx [segment_x $i]
    foreach y [list [expr {$string_y + 11.0}] [expr {$string_y - 11.0}]] {
        rect li [expr {$ring_x - 0.165}] [expr {$y - 0.25}] [expr {$ring_x + 0.165}] [expr {$y + 0.25}]
        square mcon $ring_x $y 0.17
        rect m1 [expr {min($ring_x, $sx) - 0.165}] [expr {$y - 0.25}] [expr {max($ring_x, $sx) + 0.165}] [expr {$y + 0.25}]
    }
}

# OUT from XRF1 and FB from XRF22, both at the bottom, over to the channel
set rf_out_y [expr {$contact_bottom + 0.35}]
set rf_fb_y [expr {$contact_bottom + 1.65}]
via1 [segment_x 1] $rf_out_y
hwire m2 [segment_x 1] $out_x $rf_out_y
via2 $out_x $rf_out_y
via1 [segment_x 22] $rf_fb_y
hwire m2 [segment_x 22] $fb_x $rf_fb_y
via2 $fb_x $rf_fb_y

# ---- RZ: ZERO at the top to Cc's bottom plate, OUT at the bottom ----

set zero_y [expr {$rz_y + 4.6}]
via1 $rz_x $zero_y
via2 $rz_x [expr {$zero_y + 0.8}]
rect m2 [expr {$rz_x - 0.3}] [expr {$zero_y - 0.16}] [expr {$rz_x + 0.3}] [expr {$zero_y + 1.1}]
hwire m3 $rz_x [expr {$cc_x - 23.1}] [expr {$zero_y + 0.8}]
set rz_out_y [expr {$rz_y - 5.0}]
via1 $rz_x $rz_out_y
hwire m2 $rz_x $out_x $rz_out_y
via2 $out_x $rz_out_y

# ---- capacitors: Cc top plate (m4) on STAGE1, Cf top plate on FB, bottom plates (m3) on ZERO and OUT ----

# The top-plate runs change from m3 to m4 well below the plates, since capm must keep 1.34 um
# from any m3 that is not its own bottom plate.
set top_via_drop 1.5

set cc_bottom_edge [expr {$cc_y - 22.7}]
set stage1_run_x 70.0
set stage1_via_y [expr {$cc_bottom_edge - $top_via_drop}]
via2 $stage1_run_x $mirror_track(STAGE1)
vwire m3 $stage1_run_x $mirror_track(STAGE1) $stage1_via_y
via3 $stage1_run_x $stage1_via_y
vwire m4 $stage1_run_x $stage1_via_y [expr {$cc_bottom_edge + 1.0}]

set cf_bottom_edge [expr {$cf_y - 9.2}]
set fb_via_y [expr {$cf_bottom_edge - $top_via_drop}]
vwire m3 $out_x 0.3 [expr {$cf_bottom_edge + 0.3}]
vwire m3 $fb_x 0.3 $fb_via_y
via3 $fb_x $fb_via_y
vwire m4 $fb_x $fb_via_y [expr {$cf_bottom_edge + 1.2}]

# output stage drain to the OUT run
via2 $out_x $out_track

# ---- supplies and pins ----

# VDD down the left side on m3, from the n-tap ring
vwire m3 $px0 0.3 [expr {$pmos_y + 0.4}]
via1 $px0 [expr {$pmos_y - 0.4}]
rect m2 [expr {$px0 - 0.3}] [expr {$pmos_y - 0.7}] [expr {$px0 + 0.3}] [expr {$pmos_y + 0.7}]
via2 $px0 [expr {$pmos_y + 0.4}]

# IB1 from the pair's source track down the channel
vwire m2 $ib1_x 0.3 $pair_track(IB1)

# INN and INP straight down from their gate bars
set inn_x [lindex $inn_fingers 4]
rect m2 [expr {$inn_x - 0.3}] 0 [expr {$inn_x + 0.3}] [expr {$inn_y + 0.16}]
set inp_x [lindex $inp_fingers 5]
via1 $inp_x $inp_bar_y
rect m2 [expr {$inp_x - 0.3}] 0 [expr {$inp_x + 0.3}] [expr {$inp_bar_y + 0.16}]

# IB2 from the sinks' bottom gate bar
lassign [pad_centre $sink_unit_x $nmos_y 1 $l $w 0 bottom n] ib2_x ib2_y
via1 $ib2_x $ib2_y
rect m2 [expr {$ib2_x - 0.3}] 0 [expr {$ib2_x + 0.3}] [expr {$ib2_y + 0.16}]

# VSS from the p-tap ring
set vss_x 4.0
rect m1 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] $ny0

# pins along the bottom edge, in the schematic's order
pin VDD 1 m3 [expr {$px0 - 0.3}] 0 [expr {$px0 + 0.3}] 1.0
pin VSS 2 m1 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] 1.0
pin INN 3 m2 [expr {$inn_x - 0.3}] 0 [expr {$inn_x + 0.3}] 1.0
pin INP 4 m2 [expr {$inp_x - 0.3}] 0 [expr {$inp_x + 0.3}] 1.0
pin OUT 5 m3 [expr {$out_x - 0.3}] 0 [expr {$out_x + 0.3}] 1.0
pin FB 6 m3 [expr {$fb_x - 0.3}] 0 [expr {$fb_x + 0.3}] 1.0
pin IB1 7 m2 [expr {$ib1_x - 0.3}] 0 [expr {$ib1_x + 0.3}] 1.0
pin IB2 8 m2 [expr {$ib2_x - 0.3}] 0 [expr {$ib2_x + 0.3}] 1.0

select top cell
lassign [box values] bx0 by0 bx1 by1
puts "ot_tia: [expr {($bx1 - $bx0) * 0.005}] x [expr {($by1 - $by0) * 0.005}] um"
gds write ot_tia
lef write ot_tia
quit -noprompt
