# strongarm layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set width 54.0
set height 108.9
set xc [expr {$width / 2.0}]

# Paint a rectangle on both sides of the axis, x given as distance from it
proc sa_twin {layer d1 y1 d2 y2} {
    global xc
    draw_paint $layer [expr {$xc - $d1}] $y1 [expr {$xc - $d2}] $y2
    draw_paint $layer [expr {$xc + $d1}] $y1 [expr {$xc + $d2}] $y2
}

# Drop a via3 over an area with both metals grown around it
proc sa_via3 {x1 y1 x2 y2} {
    draw_paint m3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    draw_paint m4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    draw_paint via3 $x1 $y1 $x2 $y2
}

# Drop via1 and via2 on top of each other, from metal1 to metal3
proc sa_stack {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
}

# Place a kit transistor with its diffusion centred on (x, y). Heads are the
# gate contacts kept: both, top or bottom. Cells of equal parameters are made once.
proc sa_mos {name device w l nf x y {heads both}} {
    global sa_cells
    set key [list $device $w $l $nf $heads]
    if {![info exists sa_cells($key)]} {
        set topc [expr {$heads ne "bottom"}]
        set botc [expr {$heads ne "top"}]
        set sa_cells($key) [magic::gencell_makecell sky130::$device \
            w $w l $l nf $nf guard 0 topc $topc botc $botc]
    }
    set shift [dict get {both 0.0 top 0.155 bottom -0.155} $heads]
    box 0 0 0 0
    getcell $sa_cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $shift}]]
    identify $name
    select clear
}

load strongarm

# Set the floorplan from the bottom up: ground strap, pair in its tap ring,
# channel A, NMOS row, channel B, PMOS row, channel C, digital strip, ground
# rail, hold capacitors and the VDD strap
set strap 2.0
set rows {8.5 17.52}
set ring_bottom 2.55
set ring_top 23.47
set ch_a {tail 24.3 drain 25.05 node 25.8 out 26.55}
set y_nrow 27.2
set ch_b {hold_a 32.05 xp 32.8 xn 33.55 hold_b 34.3}
set y_prow 35.3
set ch_c {tail 37.9 drain 38.65 node 39.4 out 40.15 gate 40.9 in 41.65 vdd 42.5}
set y_pdig 43.3
set tracks {a 48.1 b 48.9 c 49.7 d 50.5}
set y_ndig 52.8
set y_rail 55.55
set y_cap 57.1
lassign $rows yr1 yr2
set y_vdd [dict get $ch_c vdd]
set y_a [dict get $tracks a]
set y_b [dict get $tracks b]
set y_c [dict get $tracks c]
set y_d [dict get $tracks d]

# Paint the supply straps along the bottom and top edges
draw_paint m3 0 0 $width $strap
draw_paint m3 0 [expr {$height - $strap}] $width $height

# Input pair: two rows of four pieces, ABBA over BAAB, with dummies at the
# ends. M1 and M2 are four pieces of 7.5/1 with four fingers each. Both rows
# take GP on their lower heads and GN on their upper ones, with DP above the
# tail track and DN below it, so the lower row is the upper one mirrored about
# the array's centre line with the two sides exchanged.
set pitch 1.29
foreach yr $rows row {1 2} {
    foreach d {9.3 3.1} slot {0 1} {
        foreach side {-1 1} {
            set x [expr {$xc + $side * $d}]
            set kind [expr {($row == 1) == ($slot == 0) ? "a" : "b"}]
            sa_mos sa_pair_${row}${kind}${slot}[expr {$side > 0}] sky130_fd_pr__nfet_01v8 7.5 1 4 $x $yr

            # Strap the sources to the tail track and the drains to their side's track
            for {set strip 0} {$strip <= 4} {incr strip} {
                set xs [expr {$x + ($strip - 2) * $pitch}]
                if {$strip % 2 == 0} {
                    draw_via1 $xs $yr
                } elseif {$kind eq "a"} {
                    draw_via1 $xs [expr {$yr + 2.4}]
                } else {
                    draw_via1 $xs [expr {$yr - 2.4}]
                }
            }

            # Join the gate heads on the side that carries the device's gate
            set yg [expr {$kind eq "a" ? $yr - 4.11 : $yr + 4.11}]
            draw_paint m1 [expr {$x - 2.415}] [expr {$yg - 0.2}] [expr {$x + 2.415}] [expr {$yg + 0.2}]
            for {set finger 0} {$finger < 4} {incr finger} {
                draw_via1 [expr {$x + ($finger - 1.5) * $pitch}] $yg
            }
        }
    }
    foreach side {-1 1} {
        sa_mos sa_dummy_${row}[expr {$side > 0}] sky130_fd_pr__nfet_01v8 7.5 1 2 \
            [expr {$xc + $side * 14.06}] $yr
    }
}

# Draw the substrate tap ring, each side's dummies shorted into it by one
# metal1 block, and tie its lower side to the ground strap
set contact_bottom [expr {$ring_bottom - 0.085}]
set contact_top [expr {$ring_top + 0.085}]
draw_tap psd psc 10.765 $contact_bottom 43.235 [expr {$ring_bottom + 0.085}]
draw_tap psd psc 10.765 [expr {$ring_top - 0.085}] 43.235 $contact_top
draw_tap psd psc 10.765 $contact_bottom 10.935 $contact_top
draw_tap psd psc 43.065 $contact_bottom 43.235 $contact_top
draw_paint m1 10.6 1.0 43.4 [expr {$ring_bottom + 0.25}]
draw_paint m1 10.6 [expr {$ring_top - 0.25}] 43.4 [expr {$ring_top + 0.25}]
sa_twin m1 12.655 1.0 16.4 [expr {$ring_top + 0.25}]

# Shield the outer gate tracks from what lies beyond the ring with metal2 and
# metal3 on both ring sides, so that GP below the pair sees what GN sees above
# it. The metal2 runs on under the risers, and the metal3 above also covers the
# tail track of channel A.
draw_paint m2 5.9 [expr {$ring_bottom - 0.25}] 48.1 [expr {$ring_bottom + 0.25}]
draw_paint m2 5.9 [expr {$ring_top - 0.25}] 48.1 [expr {$ring_top + 0.25}]
draw_paint m3 10.6 0.0 43.4 [expr {$ring_bottom + 0.55}]
draw_paint m3 10.6 [expr {$ring_top - 0.55}] 43.4 [expr {[dict get $ch_a tail] + 0.4}]
foreach x {11.5 42.5} {
    draw_via1 $x $ring_bottom
    draw_via1 $x $ring_top
    draw_via2 $x $ring_top
}
foreach x {12.0 17.0 22.0 27.0 32.0 37.0 42.0} {
    sa_stack $x 1.3
}

# Run the pair tracks on metal2 across the whole array: tail, drains, gates.
# Each drain and gate track runs under the other side's riser too, which keeps
# the two rows a mirror image of each other with DP and DN exchanged.
foreach yr $rows {
    draw_paint m2 9.1 [expr {$yr - 0.25}] 44.9 [expr {$yr + 0.25}]
}
foreach yr $rows {
    foreach offset {2.4 -2.4} {
        draw_paint m2 7.9 [expr {$yr + $offset - 0.25}] 46.1 [expr {$yr + $offset + 0.25}]
    }
    foreach offset {4.11 -4.11} {
        draw_paint m2 6.7 [expr {$yr + $offset - 0.2}] 47.3 [expr {$yr + $offset + 0.2}]
    }
}

# Raise tail, drain and gate risers on metal3 beside the pair. Each pair of
# them is mirrored and starts below the lowest track, so GP and GN cross the
# same tracks.
set y_riser 2.3
sa_twin m3 17.3 $y_riser 17.9 [expr {[dict get $ch_c tail] + 0.2}]
sa_twin m3 18.5 $y_riser 19.1 [expr {[dict get $ch_c drain] + 0.2}]
sa_twin m3 19.7 $y_riser 20.3 [expr {$y_cap - 1.45}]
foreach y [list $yr1 $yr2 [dict get $ch_a tail] [dict get $ch_c tail]] {
    draw_via2 9.4 $y
    draw_via2 44.6 $y
}
foreach y [list [dict get $ch_a drain] [dict get $ch_c drain]] {
    draw_via2 8.2 $y
    draw_via2 45.8 $y
}
foreach yr $rows {
    draw_via2 8.2 [expr {$yr + 2.4}]
    draw_via2 45.8 [expr {$yr - 2.4}]
    draw_via2 7.0 [expr {$yr - 4.11}]
    draw_via2 47.0 [expr {$yr + 4.11}]
}
draw_via2 7.0 [dict get $ch_c gate]
draw_via2 47.0 [dict get $ch_c gate]

# Place the latch rows: NMOS with heads up over channel A, PMOS with heads
# down under channel C. M11 is shifted to put its TAIL strip on the axis,
# and M12 is split into two mirrored halves with their TAIL strips inside.
sa_mos sa_m11 sky130_fd_pr__nfet_01v8 0.5 1 1 [expr {$xc + 0.645}] [expr {$y_nrow + 0.25}] top
foreach side {-1 1} half {0 1} {
    sa_mos sa_m12_$half sky130_fd_pr__pfet_01v8 0.5 0.15 1 [expr {$xc + $side * 0.55}] [expr {$y_prow + 0.25}] bottom
}
foreach side {-1 1} suffix {p n} {
    set at [list apply {{side d} {expr {$::xc + $side * $d}}} $side]
    set y_n4 [expr {$y_nrow + 2.0}]
    set y_n1 [expr {$y_nrow + 0.5}]
    set y_p2 [expr {$y_prow + 1.0}]
    sa_mos sa_m[expr {$side < 0 ? 3 : 4}] sky130_fd_pr__nfet_01v8 4 0.6 2 [{*}$at 5.6] $y_n4 top
    sa_mos sa_mx${suffix}n sky130_fd_pr__nfet_01v8 1 0.15 1 [{*}$at 8.0] $y_n1 top
    sa_mos sa_m[expr {$side < 0 ? 9 : 10}] sky130_fd_pr__pfet_01v8 2 0.15 1 [{*}$at 2.0] $y_p2 bottom
    sa_mos sa_m[expr {$side < 0 ? 7 : 8}] sky130_fd_pr__pfet_01v8 2 0.15 1 [{*}$at 3.5] $y_p2 bottom
    sa_mos sa_m[expr {$side < 0 ? 5 : 6}] sky130_fd_pr__pfet_01v8 2 0.6 2 [{*}$at 5.6] $y_p2 bottom
    sa_mos sa_mx${suffix}p sky130_fd_pr__pfet_01v8 2 0.15 1 [{*}$at 8.0] $y_p2 bottom
    sa_mos sa_ms${suffix} sky130_fd_pr__pfet_01v8 2 0.15 1 [{*}$at 10.5] $y_p2 bottom
}

# Join the gates across channel B: M3 with M5, each set/reset inverter, the
# switches down to both HOLD tracks and M11 up to the EVAL bar. The bar joins
# the precharge heads on metal1, so EVAL needs no track of its own in channel B.
set y_ntop [expr {$y_nrow + 4.16}]
set y_pbot [expr {$y_prow - 0.16}]
set y_bar [expr {$y_prow - 0.5}]
sa_twin m1 4.875 $y_ntop 6.325 $y_pbot
sa_twin m1 7.855 [expr {$y_nrow + 1.16}] 8.145 $y_pbot
sa_twin m1 10.355 [expr {[dict get $ch_b hold_a] - 0.2}] 10.645 $y_pbot
draw_paint m1 [expr {$xc - 0.145}] [expr {$y_nrow + 0.66}] [expr {$xc + 0.145}] $y_bar
draw_paint m1 [expr {$xc - 1.125}] [expr {$y_nrow + 0.66}] [expr {$xc + 1.125}] [expr {$y_nrow + 0.89}]
draw_paint m1 [expr {$xc - 3.645}] $y_bar [expr {$xc + 3.645}] $y_pbot
sa_stack $xc [expr {$y_bar + 0.17}]

# Mirror the EVAL bar under channel B about the channel's centre line, so
# that XP and XN lie exactly as far from EVAL
set y_mid [expr {([dict get $ch_b xp] + [dict get $ch_b xn]) / 2.0}]
draw_paint m1 [expr {$xc - 3.645}] [expr {2 * $y_mid - $y_pbot}] [expr {$xc + 3.645}] [expr {2 * $y_mid - $y_bar}]

# Run channel B: HOLD on both outer tracks, the cross-coupled gates between
foreach track {hold_a hold_b} {
    set y [dict get $ch_b $track]
    draw_paint m2 [expr {$xc - 10.7}] [expr {$y - 0.2}] [expr {$xc + 10.7}] [expr {$y + 0.2}]
    draw_via1 [expr {$xc - 10.5}] $y
    draw_via1 [expr {$xc + 10.5}] $y
}
set y [dict get $ch_b xp]
draw_paint m2 [expr {$xc - 12.7}] [expr {$y - 0.2}] [expr {$xc + 5.8}] [expr {$y + 0.2}]
draw_via1 [expr {$xc - 8.0}] $y
draw_via1 [expr {$xc + 5.6}] $y
draw_via2 [expr {$xc - 12.5}] $y
set y [dict get $ch_b xn]
draw_paint m2 [expr {$xc - 5.8}] [expr {$y - 0.2}] [expr {$xc + 12.7}] [expr {$y + 0.2}]
draw_via1 [expr {$xc + 8.0}] $y
draw_via1 [expr {$xc - 5.6}] $y
draw_via2 [expr {$xc + 12.5}] $y

# Run channel A under the NMOS row. Strips reach down to their tracks and
# ground strips down to the tap ring.
set y [dict get $ch_a tail]
draw_paint m2 9.1 [expr {$y - 0.2}] 44.9 [expr {$y + 0.2}]
draw_paint m1 [expr {$xc - 0.115}] [expr {$y - 0.2}] [expr {$xc + 0.115}] $y_nrow
draw_via1 $xc $y
draw_paint m1 [expr {$xc + 1.175}] $ring_top [expr {$xc + 1.405}] $y_nrow
draw_paint m1 [expr {$xc - 1.405}] $ring_top [expr {$xc - 1.175}] [expr {$y_nrow + 0.5}]
foreach side {-1 1} {
    set at [list apply {{side d} {expr {$::xc + $side * $d}}} $side]
    foreach {d track x1 x2} {4.71 drain 4.35 19.1 6.49 drain 4.35 19.1 5.6 node 5.4 12.7 7.78 out 7.62 14.2} {
        set y [dict get $ch_a $track]
        draw_paint m1 [{*}$at [expr {$d - 0.115}]] [expr {$y - 0.2}] [{*}$at [expr {$d + 0.115}]] $y_nrow
        draw_via1 [{*}$at $d] $y
        draw_paint m2 [{*}$at $x1] [expr {$y - 0.2}] [{*}$at $x2] [expr {$y + 0.2}]
    }
    draw_via2 [{*}$at 12.5] [dict get $ch_a node]
    draw_via2 [{*}$at 14.0] [dict get $ch_a out]
    draw_paint m1 [{*}$at 8.105] $ring_top [{*}$at 8.335] $y_nrow
}

# Run channel C over the PMOS row. Strips reach up to their tracks and
# supply strips up to the VDD track.
set y_ptop [expr {$y_prow + 2.0}]
set y [dict get $ch_c tail]
draw_paint m2 9.1 [expr {$y - 0.2}] 44.9 [expr {$y + 0.2}]
sa_twin m1 0.215 [expr {$y_prow + 0.5}] 0.445 [expr {$y + 0.2}]
draw_via1 [expr {$xc - 0.33}] $y
draw_via1 [expr {$xc + 0.33}] $y
sa_twin m1 0.655 [expr {$y_prow + 0.5}] 0.885 $y_ptop
set supply [list [expr {$xc - 0.77}] [expr {$xc + 0.77}]]
foreach side {-1 1} {
    set at [list apply {{side d} {expr {$::xc + $side * $d}}} $side]
    foreach {d track} {1.78 drain 3.28 node 5.6 node 7.78 out 10.28 gate 10.72 in} {
        set y [dict get $ch_c $track]
        draw_paint m1 [{*}$at [expr {$d - 0.115}]] $y_ptop [{*}$at [expr {$d + 0.115}]] [expr {$y + 0.2}]
        draw_via1 [{*}$at $d] $y
    }
    foreach d {2.22 3.72 4.71 6.49 8.22} {
        lappend supply [{*}$at $d]
    }
    foreach {track x1 x2} {drain 1.62 19.1 node 3.12 12.7 out 7.62 14.2 gate 10.12 20.3 in 10.56 27.0} {
        set y [dict get $ch_c $track]
        draw_paint m2 [{*}$at $x1] [expr {$y - 0.2}] [{*}$at $x2] [expr {$y + 0.2}]
    }
    draw_via2 [{*}$at 12.5] [dict get $ch_c node]
    draw_via2 [{*}$at 14.0] [dict get $ch_c out]
}
foreach x $supply {
    draw_paint m1 [expr {$x - 0.115}] $y_ptop [expr {$x + 0.115}] [expr {$y_vdd + 0.3}]
    draw_via1 $x $y_vdd
    draw_paint mcon [expr {$x - 0.085}] [expr {$y_vdd - 0.085}] [expr {$x + 0.085}] [expr {$y_vdd + 0.085}]
}

# Raise the latch nodes and the set/reset outputs, the latter up to the digital strip
sa_twin m3 12.3 [expr {[dict get $ch_a node] - 0.2}] 12.7 [expr {[dict get $ch_c node] + 0.2}]
sa_twin m3 13.8 [expr {[dict get $ch_a out] - 0.2}] 14.2 [expr {$y_b + 0.2}]

# Lay the supply track of channel C over an n-tap stripe and tie it to the VDD risers
draw_paint nwell 13.5 [expr {$y_prow - 0.8}] 40.5 [expr {$y_pdig + 4.6}]
draw_tap nsd nsc 14.0 [expr {$y_vdd - 0.085}] 40.0 [expr {$y_vdd + 0.085}] 0
draw_paint m2 5.1 [expr {$y_vdd - 0.3}] 48.9 [expr {$y_vdd + 0.3}]
sa_twin m3 20.9 [expr {$y_vdd - 0.3}] 21.9 $y_cap
draw_via2 5.6 $y_vdd
draw_via2 48.4 $y_vdd

# Digital strip: the clock chain, the C-element, the RESET inverter and the
# output inverter, PMOS at the bottom with heads up and NMOS above with heads
# down, one column a gate. Strips are listed left then right, PMOS then NMOS.
set columns {
    c1  24.02 2 1 {hold vdd hold vss} d
    c2  25.62 2 1 {holdb vdd holdb vss} a
    c3  27.22 2 1 {eval vdd eval vss} c
    k1  29.0  2 1 {vdd pa yb na} b
    k2  30.4  2 1 {pa yb na vss} c
    k5  31.8  2 1 {yb pc yb nc} d
    k3  33.2  2 1 {pc vdd nc vss} b
    k4  34.6  2 1 {vdd pc vss nc} c
    rb  36.2  4 2 {resetb vdd resetb vss} b
    out 37.8  4 2 {cmp vdd cmp vss} a
}
foreach {name x wp wn nets track} $columns {
    sa_mos sa_${name}p sky130_fd_pr__pfet_01v8 $wp 0.15 1 $x [expr {$y_pdig + $wp / 2.0}] top
    sa_mos sa_${name}n sky130_fd_pr__nfet_01v8 $wn 0.15 1 $x [expr {$y_ndig + $wn / 2.0}] bottom

    # Join the gates and take them to their track
    set y_ptop [expr {$y_pdig + $wp}]
    set y_ntop [expr {$y_ndig + $wn}]
    set y [dict get $tracks $track]
    draw_paint m1 [expr {$x - 0.145}] [expr {$y_ptop + 0.16}] [expr {$x + 0.145}] [expr {$y_ndig - 0.16}]
    draw_paint m1 $x [expr {$y - 0.16}] [expr {$x + 0.48}] [expr {$y + 0.16}]
    sa_stack [expr {$x + 0.35}] $y

    # Take the supply strips to the rails. A strip that lands on a PMOS row
    # supply strip is joined to it instead of getting contacts of its own.
    lassign $nets pleft pright nleft nright
    foreach net [list $pleft $pright] xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        if {$net ne "vdd"} continue
        draw_paint m1 [expr {$xs - 0.115}] [expr {$y_vdd - 0.3}] [expr {$xs + 0.115}] $y_pdig
        set near [lsearch -inline -real -bisect [lsort -real $supply] [expr {$xs + 0.4}]]
        if {$near ne "" && abs($near - $xs) < 0.4} {
            draw_paint m1 [expr {min($near, $xs) - 0.115}] [expr {$y_vdd - 0.3}] \
                [expr {max($near, $xs) + 0.115}] [expr {$y_vdd + 0.3}]
            continue
        }
        draw_via1 $xs $y_vdd
        draw_paint mcon [expr {$xs - 0.085}] [expr {$y_vdd - 0.085}] [expr {$xs + 0.085}] [expr {$y_vdd + 0.085}]
    }
    foreach net [list $nleft $nright] xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        if {$net eq "vss"} {
            draw_paint m1 [expr {$xs - 0.115}] $y_ntop [expr {$xs + 0.115}] [expr {$y_rail - 0.35}]
        }
    }

    # Join an output on the left strips across the gap on metal2
    if {$pleft eq $nleft} {
        set xs [expr {$x - 0.22}]
        draw_via1 $xs [expr {$y_ptop - 0.25}]
        draw_via1 $xs [expr {$y_ndig + 0.25}]
        draw_paint m2 [expr {$xs - 0.13}] [expr {$y_ptop - 0.25}] [expr {$xs + 0.13}] [expr {$y_ndig + 0.25}]
    }
}

# Join the C-element's series nodes: PA, YB and PC over the PMOS, NA and NC
# over the NMOS, on metal1 between neighbours and metal2 across two columns
foreach {x1 x2} {29.22 30.18 30.62 31.58 32.02 32.98} {
    draw_paint m1 $x1 [expr {$y_pdig + 0.85}] $x2 [expr {$y_pdig + 1.15}]
}
foreach {x1 x2} {29.22 30.18 32.02 32.98} {
    draw_paint m1 $x1 [expr {$y_ndig + 0.55}] $x2 [expr {$y_ndig + 0.85}]
}
foreach {x1 x2 y} [list 32.98 34.82 [expr {$y_pdig + 0.4}] 28.78 31.58 [expr {$y_ndig + 0.25}] \
        32.98 34.82 [expr {$y_ndig + 0.65}]] {
    draw_via1 $x1 $y
    draw_via1 $x2 $y
    draw_paint m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Run the gate tracks of the digital strip on metal3
foreach {x1 x2 y} [list 23.6 28.0 $y_a 31.38 38.35 $y_a 12.8 33.75 $y_b 36.35 41.2 $y_b \
        25.2 27.77 $y_c 30.55 36.18 $y_c 22.8 24.57 $y_d 31.95 39.0 $y_d] {
    draw_paint m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
foreach {x y} [list 23.8 $y_a 31.58 $y_a 25.4 $y_c 35.98 $y_c 37.58 $y_d 38.8 $y_d 23.0 $y_d] {
    draw_via2 $x $y
}

# Drop HOLD on both sides of the axis and EVAL on it, so that neither passes
# closer to one side's nodes than to the other's
set y_drop [expr {$y_pdig + 1.75}]
sa_twin m3 0.6 [dict get $ch_b hold_b] 1.0 [expr {$y_a + 0.2}]
foreach x [list [expr {$xc - 0.8}] [expr {$xc + 0.8}]] {
    draw_via2 $x [dict get $ch_b hold_b]
    draw_via2 $x $y_a
}
draw_paint m3 [expr {$xc - 0.2}] $y_bar [expr {$xc + 0.2}] [expr {$y_drop + 0.2}]
draw_via2 $xc $y_drop

# Lay the ground rail of the digital strip over a substrate tap stripe and
# tie it to both ground risers
draw_tap psd psc 22.8 [expr {$y_rail - 0.085}] 39.6 [expr {$y_rail + 0.085}]
draw_paint m1 22.5 [expr {$y_rail - 0.35}] 40.0 [expr {$y_rail + 0.35}]
draw_paint m2 3.6 [expr {$y_rail - 0.35}] 50.4 [expr {$y_rail + 0.35}]
for {set x 23.0} {$x < 40.0} {set x [expr {$x + 2.0}]} {
    draw_via1 $x $y_rail
}
sa_twin m3 22.4 0.0 23.4 [expr {$y_rail + 0.35}]
draw_via2 4.1 $y_rail
draw_via2 49.9 $y_rail

# Place the hold capacitors: GP's two units in the left column, GN's in the
# right one, mirrored, with the bottom plates merged into the VDD strap
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24 l 24]
set cap_x 13.57
foreach y [list [expr {$y_cap + 12.2}] [expr {$y_cap + 37.6}]] name {1 2} {
    box 0 0 0 0
    getcell $cap child 0 0 parent [format %.3fum $cap_x] [format %.3fum $y]
    identify sa_ckp$name
    box 0 0 0 0
    getcell $cap 0h child 0 0 parent [format %.3fum [expr {$width - $cap_x}]] [format %.3fum $y]
    identify sa_ckn$name
    select clear
}
draw_paint m3 0.64 $y_cap 53.36 [expr {$height - $strap}]

# Join each column's top plates and bring them down to the gate risers
sa_twin m4 18.5 [expr {$y_cap + 23.8}] 21.5 [expr {$y_cap + 26.0}]
sa_twin m4 19.2 [expr {$y_cap - 2.0}] 20.8 [expr {$y_cap + 1.0}]
foreach x {7.0 47.0} {
    sa_via3 [expr {$x - 0.2}] [expr {$y_cap - 1.9}] [expr {$x + 0.2}] [expr {$y_cap - 1.55}]
}

# Put the signal pins on metal3 at the side edges
foreach {name x1 x2 y xv} [list INP 0.0 1.0 [dict get $ch_c in] 0.5 INN 53.0 54.0 [dict get $ch_c in] 53.5 \
        CLK 0.0 1.0 $y_d 0.5 CMP 53.0 54.0 $y_d 53.5] {
    draw_paint m3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    draw_via2 $xv $y
    draw_label $name m3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
draw_label VSS m3 0.0 0.0 $width $strap
draw_label VDD m3 0.0 [expr {$height - $strap}] $width $height

# Cross the supply and gate risers on metal1 under a grounded metal2 shield,
# which keeps most of the clock edge off GP (and CMP off GN on the other side)
foreach {x_pin x_in x1 x2 x_ground} {0.5 11.6 3.4 10.7 4.1 53.5 42.4 43.3 50.6 49.9} {
    draw_via1 $x_pin $y_d
    draw_via1 $x_in $y_d
    draw_paint m1 $x_pin [expr {$y_d - 0.15}] $x_in [expr {$y_d + 0.15}]
    draw_paint m2 $x1 [expr {$y_d - 1.0}] $x2 [expr {$y_d + 1.0}]
    draw_via2 $x_ground $y_d
}
draw_paint m2 11.6 [expr {$y_d - 0.2}] 23.2 [expr {$y_d + 0.2}]
draw_paint m2 38.6 [expr {$y_d - 0.2}] 42.4 [expr {$y_d + 0.2}]

# Number the ports in the schematic's order
set index 1
foreach net {VDD VSS CLK INP INN CMP} {
    findlabel $net
    port make $index
    incr index
}

# Write the GDS before any DRC, which changes the output style
select top cell
gds write strongarm.gds
quit -noprompt
