# ot_load: PMOS mirror load, eight W=5 L=5 pfet_01v8_lvt fingers in common centroid
# Run by `make layout` from build/layout; writes ot_load.gds there and quits.

set pattern {dummy diode output output diode diode output output diode dummy}
set pitch 6.0

# finger geometry as the generator draws it (um, about the finger centre)
set strip_in 2.53
set strip_out 2.76
set strip_top 2.5
set gate_in 2.705
set gate_out 2.935

# track centres over the fingers, DR and DN mirrored about the VDD track
set track_half 0.3
array set track_y {DR 1.5 VDD 0.0 DN -1.5}

# guard ring: centreline of the tap, clear of the fingers' diffusion and poly
set ring_x0 -3.545
set ring_y0 -3.705
set ring_half 0.205
set well_over 0.18

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 on a vertical m1 strip centred at x, the m2 track carries it sideways
proc via1_on_strip {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# n-tap ring with li, mcon and a continuous m1 ring on top
proc tap_ring {x0 y0 x1 y1 half} {
    set m1_half 0.25
    foreach {layer h} [list nsd $half li 0.165 m1 $m1_half] {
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
}

# one finger, shared by every wrapper: M1 and M2 are each W=20 in four of these
set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 5 l 5 nf 1 m 1 guard 0 topc 1 botc 1]

# wrappers name each finger's role in the GDS; cells are made in memory so that
# no stale .mag in the run folder is read instead
foreach wrapper {ot_load_diode ot_load_output ot_load_dummy ot_load} {
    cellname create $wrapper
}
foreach wrapper {ot_load_diode ot_load_output ot_load_dummy} {
    load $wrapper
    place $device 0 0
}

load ot_load
set count [llength $pattern]
set ring_x1 [expr {($count - 1) * $pitch - $ring_x0}]
set ring_y1 [expr {-$ring_y0}]

# fingers
for {set i 0} {$i < $count} {incr i} {
    place ot_load_[lindex $pattern $i] [expr {$i * $pitch}] 0
}

# well and ring
set well_x0 [expr {$ring_x0 - $ring_half - $well_over}]
set well_x1 [expr {$ring_x1 + $ring_half + $well_over}]
set well_y0 [expr {$ring_y0 - $ring_half - $well_over}]
set well_y1 [expr {$ring_y1 + $ring_half + $well_over}]
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
tap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_half

# gate bars on m1 above and below, joining every active gate
set first [expr {1 * $pitch}]
set last [expr {($count - 2) * $pitch}]
foreach sign {1 -1} {
    set ya [expr {$sign * $gate_in}]
    set yb [expr {$sign * $gate_out}]
    rect m1 [expr {$first - $strip_out}] [expr {min($ya, $yb)}] \
        [expr {$last + $strip_out}] [expr {max($ya, $yb)}]
}

# per finger: drain on the left strip, source on the right
for {set i 0} {$i < $count} {incr i} {
    set role [lindex $pattern $i]
    set x [expr {$i * $pitch}]
    set drain_x [expr {$x - ($strip_in + $strip_out) / 2.0}]
    set source_x [expr {$x + ($strip_in + $strip_out) / 2.0}]

    switch $role {
        diode {
            # diode connection at both gate bars
            foreach sign {1 -1} {
                set ya [expr {$sign * $strip_top}]
                set yb [expr {$sign * $gate_out}]
                rect m1 [expr {$x - $strip_out}] [expr {min($ya, $yb)}] \
                    [expr {$x - $strip_in}] [expr {max($ya, $yb)}]
            }
            via1_on_strip $drain_x $track_y(DR)
            via1_on_strip $source_x $track_y(VDD)
        }
        output {
            via1_on_strip $drain_x $track_y(DN)
            via1_on_strip $source_x $track_y(VDD)
        }
        dummy {
            # gate, drain and source all on VDD
            foreach sign {1 -1} {
                set ya [expr {$sign * $strip_top}]
                set yb [expr {$sign * $gate_out}]
                rect m1 [expr {$x - $strip_out}] [expr {min($ya, $yb)}] \
                    [expr {$x + $strip_out}] [expr {max($ya, $yb)}]
            }
            via1_on_strip $drain_x $track_y(VDD)
            via1_on_strip $source_x $track_y(VDD)
        }
    }
}

# m2 tracks: VDD lands on the ring, DR and DN run edge to edge alike
foreach net {DR DN} {
    set y $track_y($net)
    rect m2 $well_x0 [expr {$y - $track_half}] $well_x1 [expr {$y + $track_half}]
}
set y $track_y(VDD)
rect m2 [expr {$ring_x0 - 0.25}] [expr {$y - $track_half}] \
    [expr {$ring_x1 + 0.25}] [expr {$y + $track_half}]
foreach x [list $ring_x0 $ring_x1] {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ports in the schematic's order
set index 1
foreach {net layer x y} [list \
        VDD m1 [expr {($ring_x0 + $ring_x1) / 2.0}] [expr {$ring_y1 + 0.17}] \
        DR m2 [expr {$well_x0 + 0.3}] $track_y(DR) \
        DN m2 [expr {$well_x0 + 0.3}] $track_y(DN)] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make $index
    incr index
}

puts "ot_load: [expr {$well_x1 - $well_x0}] x [expr {$well_y1 - $well_y0}] um"
gds write ot_load
quit -noprompt
