# Amplifier and replica part of lna_core

# Place an lvt nfet of fingers w wide with contacts on both gate ends.
# Even diffusion strips carry metal at the bottom and odd strips higher up,
# so the two nets' metal never runs side by side. The via coverage of each
# set of strips is given with its anchor, as the kit's procedure takes it
# (the kit calls the even strips the drain).
proc rf_nfet {name x y w nf {even +50} {odd -30}} {
    draw_device $name sky130_fd_pr__nfet_01v8_lvt $x $y w $w l 0.15 nf $nf guard 0 \
        min_allc 0 diffcov 50 viadrn $even viasrc $odd
}

# Close the gaps between the gate contact heads of a device
proc rf_heads {x y w nf} {
    set x2 [expr {$x + 0.77 + 0.48 * ($nf - 1) - 0.22}]
    foreach {y1 y2} [list $y [expr {$y + 0.33}] [expr {$y + $w + 0.55}] [expr {$y + $w + 0.88}]] {
        draw_paint poly [expr {$x + 0.22}] $y1 $x2 $y2
        draw_paint li [expr {$x + 0.22}] [expr {$y1 + 0.08}] $x2 [expr {$y2 - 0.08}]
    }
}

# Strap the even strips (lower band) and the odd strips (upper band) of a
# device to metal2, bands given from the device's lower edge
proc rf_straps {x y w nf {bands {}}} {
    if {$bands eq ""} {
        set bands [list 0.6 1.7 [expr {$w - 0.85}] [expr {$w + 0.25}]]
    }
    set x2 [expr {$x + 0.77 + 0.48 * ($nf - 1)}]
    set ys {}
    foreach offset $bands {lappend ys [expr {$y + $offset}]}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$x + 0.145 + 0.48 * $strip}]
        set y1 [lindex $ys [expr {2 * ($strip % 2)}]]
        set y2 [lindex $ys [expr {2 * ($strip % 2) + 1}]]
        draw_paint m1 [expr {$xs - 0.16}] $y1 [expr {$xs + 0.16}] $y2
        draw_paint via1 [expr {$xs - 0.13}] [expr {$y1 + 0.1}] [expr {$xs + 0.13}] [expr {$y2 - 0.1}]
    }
    foreach {y1 y2} $ys {
        draw_paint m2 [expr {$x - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
}

# Draw the amplifier and replica devices with the lower-left corner at (x, y)
proc core_rf_draw {x y} {
    draw_origin $x $y
    set width 118.5
    set height 72.0

    # Substrate tap row along the bottom edge
    draw_paint psd 2.2 2.15 116.3 2.65
    draw_paint psc 2.32 2.315 116.18 2.485
    draw_paint li 2.24 2.315 116.26 2.485
    draw_paint mcon 2.32 2.315 116.18 2.485
    draw_paint m1 2.0 2.0 116.5 2.8

    # Source bus of M1 to the RFS pin, metal3 broken where the replica ground drops
    draw_paint m2 0.0 3.1 77.04 6.9
    foreach {x1 x2} {0.0 52.6 61.4 77.04} {
        draw_paint m2 $x1 2.0 $x2 6.9
        draw_paint m3 $x1 2.0 $x2 6.9
    }

    # M1 array: two rows, dummies at the ends, M1R and M_b halves crossed at the centre.
    # The drain band sits mid-finger, 1.8 um from the gate bar above and with
    # the source band between it and the bar below, because drain-to-gate
    # coupling is multiplied by the stage gain and costs the most noise.
    set gap 1.0
    set bands {0.75 1.55 2.15 2.75}
    lassign $bands src_1 src_2 drn_1 drn_2
    set row_a 8.3
    set row_b 13.78
    set slots {dummy 1.25 2 unit 6.05 12 unit 6.05 12 half 3.17 6 half 3.17 6 unit 6.05 12 unit 6.05 12 dummy 1.25 2}
    set names(a) {rf_dummy_0 rf_m1_0 rf_m1_1 rf_mb_0 rf_m1r_0 rf_m1_2 rf_m1_3 rf_dummy_1}
    set names(b) {rf_dummy_2 rf_m1_4 rf_m1_5 rf_m1r_1 rf_mb_1 rf_m1_6 rf_m1_7 rf_dummy_3}
    set xs {}
    set xpos 37.0
    foreach {kind cell nf} $slots {
        lappend xs $xpos
        set xpos [expr {$xpos + $cell + $gap}]
    }
    foreach row {a b} yrow [list $row_a $row_b] {
        foreach {kind cell nf} $slots name $names($row) xcell $xs {
            rf_nfet $name $xcell $yrow 4 $nf +30 10
            rf_heads $xcell $yrow 4 $nf
            if {$kind ne "dummy"} {rf_straps $xcell $yrow 4 $nf $bands}
        }
    }
    set pair_left [list [lindex $xs 1] [expr {[lindex $xs 2] + 6.05}]]
    set pair_right [list [lindex $xs 5] [expr {[lindex $xs 6] + 6.05}]]
    set quad [list [lindex $xs 3] [expr {[lindex $xs 4] + 3.17}]]

    # Join the rows' straps across each M1 pair
    foreach pair [list $pair_left $pair_right] {
        lassign $pair x1 x2
        foreach yrow [list $row_a $row_b] {
            draw_paint m2 $x1 [expr {$yrow + $src_1}] $x2 [expr {$yrow + $src_2}]
            draw_paint m2 $x1 [expr {$yrow + $drn_1}] $x2 [expr {$yrow + $drn_2}]
        }
    }

    # Gate bars: G on metal1 over the M1 pairs, doubled on metal2 along the whole
    # row, and V_B on metal1 under it across the quad. The metal2 is narrowed
    # on the side facing the drain and source straps to cut coupling into G.
    set bars [list [expr {$row_a - 0.6}] [expr {$row_a + 0.29}] \
        [expr {$row_a + 4.59}] [expr {$row_b + 0.29}] [expr {$row_b + 4.59}] [expr {$row_b + 5.48}]]
    set trims {0.0 0.3 0.3 0.3 0.3 0.0}
    foreach {y1 y2} $bars {trim1 trim2} $trims {
        set m2_y1 [expr {$y1 + $trim1}]
        set m2_y2 [expr {$y2 - $trim2}]
        draw_paint m2 34.2 $m2_y1 [lindex $pair_right 1] $m2_y2
        foreach pair [list $pair_left $pair_right] {
            lassign $pair x1 x2
            draw_paint m1 $x1 $y1 $x2 $y2
            draw_paint via1 [expr {$x1 + 0.1}] [expr {$m2_y1 + 0.07}] [expr {$x2 - 0.1}] [expr {$m2_y2 - 0.07}]
        }
        draw_paint m1 [lindex $quad 0] $y1 [lindex $quad 1] $y2
    }
    set vb_x1 56.72
    set vb_x2 57.32
    draw_paint m1 $vb_x1 [lindex $bars 0] $vb_x2 22.0

    # Tie the dummies to the tap row and the tap stripe above the array
    foreach xcell [list [lindex $xs 0] [lindex $xs 7]] {
        draw_paint m1 $xcell 2.0 [expr {$xcell + 1.25}] 20.4
    }

    # Substrate tap stripe between the M1 array and the cascodes
    draw_paint psd 37.08 19.945 76.96 20.355
    draw_paint psc 37.2 20.065 76.84 20.235
    draw_paint li 37.12 20.065 76.92 20.235
    draw_paint mcon 37.2 20.065 38.05 20.235
    draw_paint mcon 75.99 20.065 76.84 20.235

    # Drop the M1 sources to the RFS bus, one metal3 line a unit
    foreach xcell [list [lindex $xs 1] [lindex $xs 2] [lindex $xs 5] [lindex $xs 6]] {
        set xc [expr {$xcell + 3.025}]
        set x1 [expr {$xc - 1.0}]
        set x2 [expr {$xc + 1.0}]
        draw_paint m3 $x1 2.0 $x2 6.9
        draw_paint m3 [expr {$xc - 0.5}] 6.9 [expr {$xc + 0.5}] [expr {$row_b + $src_2}]
        draw_paint m3 $x1 [expr {$row_a + $src_1}] $x2 [expr {$row_a + $src_2}]
        draw_paint m3 $x1 [expr {$row_b + $src_1}] $x2 [expr {$row_b + $src_2}]
        draw_paint via2 [expr {$x1 + 0.1}] 2.2 [expr {$x2 - 0.1}] 6.7
        foreach yv [list [expr {$row_a + $src_1}] [expr {$row_b + $src_1}]] {
            draw_paint via2 [expr {$x1 + 0.1}] [expr {$yv + 0.1}] [expr {$x2 - 0.1}] [expr {$yv + 0.6}]
        }
    }

    # Cascode row: M2 halves over the M1 pairs, M2B and M2R over the quad
    set row_m 23.0
    set m2_left [expr {([lindex $pair_left 0] + [lindex $pair_left 1]) / 2.0 - 1.585}]
    set m2_right [expr {([lindex $pair_right 0] + [lindex $pair_right 1]) / 2.0 - 1.585}]
    set m2b_x [lindex $xs 3]
    set m2r_x 58.48
    foreach {name xcell w nf} [list rf_m2b $m2b_x 7.5 6 rf_m2r $m2r_x 7.5 2] {
        rf_nfet $name $xcell $row_m $w $nf
        rf_heads $xcell $row_m $w $nf
        rf_straps $xcell $row_m $w $nf
    }

    # Put M2's sources on the odd strips, which hold no end strip, to keep
    # junction capacitance off DM
    foreach name {rf_m2_0 rf_m2_1} xcell [list $m2_left $m2_right] {
        rf_nfet $name $xcell $row_m 10 6 -50 +30
        rf_heads $xcell $row_m 10 6
        rf_straps $xcell $row_m 10 6 {9.15 10.25 1.5 2.5}
    }

    # Take the M1 drains (DM) up to the M2 sources at the centre of each pair
    foreach pair [list $pair_left $pair_right] {
        set xc [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
        set x1 [expr {$xc - 0.4}]
        set x2 [expr {$xc + 0.4}]
        draw_paint m3 [expr {$xc - 0.15}] [expr {$row_a + $drn_1}] [expr {$xc + 0.15}] [expr {$row_m + 2.5}]
        foreach yv [list [expr {$row_a + $drn_1}] [expr {$row_b + $drn_1}]] {
            draw_paint m3 $x1 $yv $x2 [expr {$yv + 0.6}]
            draw_paint via2 [expr {$x1 + 0.1}] [expr {$yv + 0.1}] [expr {$x2 - 0.1}] [expr {$yv + 0.5}]
        }
        draw_paint m3 $x1 [expr {$row_m + 1.5}] $x2 [expr {$row_m + 2.5}]
        draw_paint via2 [expr {$x1 + 0.1}] [expr {$row_m + 1.6}] [expr {$x2 - 0.1}] [expr {$row_m + 2.4}]
    }

    # Join the drains of both pairs on metal4 above the tap stripe
    foreach pair [list $pair_left $pair_right] {
        set xc [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
        draw_via via3 [expr {$xc - 0.45}] 21.35 [expr {$xc + 0.45}] 22.05
    }
    draw_paint m4 [expr {[lindex $xs 1] + 6.55 - 0.45}] 21.35 [expr {[lindex $xs 5] + 6.55 + 0.45}] 22.05
    draw_label DM m3 45.3 21.0 46.3 21.5

    # Quad lines: replica ground down, DR1 and NB up, crossed by two metal2 jogs
    set q1 [lindex $xs 3]
    set q2 [lindex $xs 4]
    set line_a {0.25 0.85}
    set line_b {1.29 1.89}
    set line_c {2.33 2.93}
    foreach {xcell offsets y1 y2 taps} [list \
            $q1 $line_a 2.05 [expr {$row_b + $src_2}] [list 2.1 [expr {$row_a + 0.85}] [expr {$row_b + 0.85}]] \
            $q2 $line_c 2.05 [expr {$row_b + $src_2}] [list 2.1 [expr {$row_a + 0.85}] [expr {$row_b + 0.85}]] \
            $q1 $line_b [expr {$row_a + $drn_1}] [expr {$row_m + 1.7}] [list [expr {$row_a + 2.2}] [expr {$row_m + 0.75}]] \
            $q2 $line_b [expr {$row_a + $drn_1}] [expr {$row_m + 1.7}] [list [expr {$row_a + 2.2}] [expr {$row_m + 0.75}]] \
            $q1 $line_c [expr {$row_b + $drn_1}] 20.25 [list [expr {$row_b + 2.2}]] \
            $q2 $line_a [expr {$row_b + $drn_1}] 21.1 [list [expr {$row_b + 2.2}]]] {
        set x1 [expr {$xcell + [lindex $offsets 0]}]
        set x2 [expr {$xcell + [lindex $offsets 1]}]
        draw_paint m3 $x1 $y1 $x2 $y2
        foreach yv $taps {
            draw_paint via2 [expr {$x1 + 0.08}] $yv [expr {$x2 - 0.08}] [expr {$yv + 0.5}]
        }
    }
    draw_via via1 [expr {$q1 + 0.33}] 2.1 [expr {$q1 + 0.77}] 2.6
    draw_via via1 [expr {$q2 + 2.41}] 2.1 [expr {$q2 + 2.85}] 2.6
    draw_paint m2 [expr {$q1 + 2.33}] 19.75 [expr {$q2 + 1.89}] 20.25
    draw_paint via2 [expr {$q1 + 2.41}] 19.8 [expr {$q1 + 2.85}] 20.2
    draw_paint via2 [expr {$q2 + 1.37}] 19.8 [expr {$q2 + 1.81}] 20.2
    draw_paint m2 [expr {$q1 + 1.29}] 20.6 [expr {$q2 + 0.85}] 21.1
    draw_paint via2 [expr {$q1 + 1.37}] 20.65 [expr {$q1 + 1.81}] 21.05
    draw_paint via2 [expr {$q2 + 0.33}] 20.65 [expr {$q2 + 0.77}] 21.05
    draw_label NB m3 [expr {$q1 + 1.29}] 21.3 [expr {$q1 + 1.89}] 21.8
    draw_label DR1 m3 [expr {$q2 + 1.29}] 21.3 [expr {$q2 + 1.89}] 21.8

    # Cascode gate bars (V_C) under and over the cascode row
    set vc_y1 [expr {$row_m - 0.6}]
    set vc_y2 [expr {$row_m + 0.29}]
    draw_paint m1 [expr {$m2_left - 0.55}] $vc_y1 79.25 $vc_y2
    foreach {x1 x2 w} [list $m2_left [expr {$m2_left + 3.17}] 10 $m2_right [expr {$m2_right + 3.17}] 10 \
            $m2b_x [expr {$m2r_x + 1.25}] 7.5] {
        draw_paint m1 $x1 [expr {$row_m + $w + 0.59}] $x2 [expr {$row_m + $w + 1.48}]
        draw_paint m1 [expr {$x1 - 0.55}] $vc_y1 [expr {$x1 - 0.2}] [expr {$row_m + $w + 1.48}]
        draw_paint m1 [expr {$x2 + 0.2}] $vc_y1 [expr {$x2 + 0.55}] [expr {$row_m + $w + 1.48}]
    }

    # Lift V_B from the quad gap onto metal2, up past M2B's drain to the top edge
    draw_via via1 [expr {$vb_x1 + 0.05}] 21.4 [expr {$vb_x2 - 0.05}] 21.9
    draw_paint m2 $vb_x1 21.3 $vb_x2 $height
    draw_paint m2 $m2b_x [expr {$row_m + 6.65}] $vb_x2 [expr {$row_m + 7.75}]
    draw_label VB m2 $vb_x1 [expr {$height - 1.0}] $vb_x2 $height

    # M2C with R_C below V_C
    set wc 1.6
    draw_device rf_m2c sky130_fd_pr__nfet_01v8_lvt 73.0 $row_m w $wc l 0.15 nf 1 guard 0 \
        viadrn -50 viasrc -50
    set strip_top [expr {$row_m + $wc + 0.355}]
    draw_paint m1 72.5 [expr {$row_m + 1.13}] 73.26 $strip_top
    draw_paint m1 73.13 [expr {$row_m + $wc + 0.6}] 73.6 [expr {$row_m + $wc + 0.83}]
    draw_paint m1 72.5 $vc_y1 72.85 $strip_top
    draw_paint m1 73.44 [expr {$row_m + 1.13}] 73.8 $strip_top
    draw_paint via1 73.47 [expr {$row_m + 1.2}] 73.77 [expr {$strip_top - 0.1}]
    draw_paint m2 73.44 [expr {$row_m + 1.15}] 73.8 31.65
    draw_device rf_rc sky130_fd_pr__res_high_po_0p35 78.0 4.0 l 24.3 guard 0
    draw_paint m1 77.95 2.0 78.4 4.5
    draw_paint m1 77.9 30.75 78.45 31.75
    draw_paint via1 77.95 30.85 78.4 31.65
    draw_paint m2 73.44 30.85 78.45 31.65

    # C_VC with its top plate to the cascode gates and the VC pin
    draw_device rf_cvc sky130_fd_pr__cap_mim_m3_1 80.5 4.0 w 30 l 30
    draw_via via1 78.5 22.1 79.15 23.6
    draw_via via2 78.5 22.1 79.15 23.6
    draw_via via3 78.5 22.1 79.15 23.6
    draw_paint m4 78.4 21.6 81.5 24.1
    draw_paint m4 84.0 0.3 87.0 5.0
    draw_via via3 84.2 0.4 86.8 1.4
    draw_paint m3 84.0 0.0 87.0 1.6
    draw_label VC m3 84.0 0.0 87.0 1.0

    # Ground pin under C_VC, tied to the bottom plate and the tap row
    draw_paint m3 96.0 0.0 104.0 4.2
    draw_via via1 96.2 2.1 103.8 2.6
    draw_via via2 96.2 2.1 103.8 2.6
    draw_label VSS m3 96.0 0.0 104.0 1.0

    # C_DC: two units stacked at the left edge, bottom plates on RFIN
    draw_device rf_cdc_0 sky130_fd_pr__cap_mim_m3_1 2.0 8.2 w 30 l 30
    select cell rf_cdc_0
    sideways
    select clear
    draw_device rf_cdc_1 sky130_fd_pr__cap_mim_m3_1 2.0 39.6 w 30 l 30
    select cell rf_cdc_1
    sideways
    select clear
    draw_paint m3 2.0 38.6 33.86 39.6
    draw_paint m3 0.0 12.0 2.0 20.0
    draw_label RFIN m3 0.0 12.0 1.0 20.0
    draw_label RFS m3 0.0 2.0 1.0 6.9

    # Join the top plates and bring G down to the gate bars
    draw_paint m4 33.0 8.6 36.4 69.6
    draw_via via3 35.25 8.8 36.3 19.0
    draw_via via2 35.25 8.8 36.3 19.0
    draw_paint m2 34.2 [lindex $bars 0] 36.4 [lindex $bars end]
    draw_label G m2 34.3 7.8 36.3 8.5

    # R_iso from the bias filter to G
    draw_device rf_riso sky130_fd_pr__res_high_po_0p35 35.0 21.0 l 11 guard 0
    draw_paint m1 34.95 21.1 35.4 22.2
    draw_paint via1 35.0 21.2 35.35 22.1
    draw_paint m2 34.9 19.0 35.45 22.2
    draw_paint m1 34.95 34.9 35.4 36.0
    draw_paint via1 35.0 35.0 35.35 35.9
    draw_paint m2 34.9 34.9 35.45 $height
    draw_label FILT m2 34.9 [expr {$height - 1.0}] 35.45 $height

    # Cascode drains onto the RFOUT bus
    foreach xcell [list $m2_left $m2_right] {
        draw_paint m3 $xcell [expr {$row_m + 9.15}] [expr {$xcell + 3.17}] 36.9
        draw_paint via2 [expr {$xcell + 0.2}] [expr {$row_m + 9.3}] [expr {$xcell + 2.97}] [expr {$row_m + 10.1}]
    }
    draw_paint m3 $m2_left 35.6 $width 36.9
    draw_label RFOUT m3 [expr {$width - 1.0}] 35.6 $width 36.9

    # Load rows: R_D1 with R_rep1 below, R_D2 with R_rep2 above, each row a
    # dummy, four R_rep units, R_D, four R_rep units and a dummy
    set pitch 6.9
    set rx {}
    for {set unit 0} {$unit < 11} {incr unit} {
        lappend rx [expr {38.0 + $pitch * $unit}]
    }
    set rows {}
    foreach row {1 2} row_r {38.2 45.9} length {2.5 3.8} {
        for {set unit 0} {$unit < 11} {incr unit} {
            draw_device rf_r${row}_$unit sky130_fd_pr__res_high_po_5p73 [lindex $rx $unit] $row_r l $length guard 0
        }
        set pads($row) [list [expr {$row_r + 0.3}] [expr {$row_r + 1.9}] \
            [expr {$row_r + 2.3 + $length}] [expr {$row_r + 3.9 + $length}]]
    }

    # Chain each row's R_rep units around R_D, jumping it on metal4
    foreach row {1 2} {
        lassign $pads($row) pad_b1 pad_b2 pad_t1 pad_t2
        foreach {left pad} {3 top 2 bottom 1 top 6 top 7 bottom 8 top} {
            set x1 [expr {[lindex $rx $left] + 5.6}]
            set x2 [expr {[lindex $rx [expr {$left + 1}]] + 0.13}]
            if {$pad eq "top"} {
                draw_paint m1 $x1 $pad_t1 $x2 $pad_t2
            } else {
                draw_paint m1 $x1 $pad_b1 $x2 $pad_b2
            }
        }
        foreach unit {1 6} {
            set xc [expr {[lindex $rx $unit] + 2.865}]
            foreach via {via1 via2 via3} {
                draw_via $via [expr {$xc - 1.5}] $pad_b1 [expr {$xc + 1.5}] $pad_b2
            }
        }
        draw_paint m4 [expr {[lindex $rx 1] + 1.2}] [expr {$pad_b1 - 0.1}] [expr {[lindex $rx 6] + 4.5}] [expr {$pad_b2 + 0.1}]
    }
    lassign $pads(1) r1_b1 r1_b2 r1_t1 r1_t2
    lassign $pads(2) r2_b1 r2_b2 r2_t1 r2_t2

    # Bypass switches over the load rows, MBYR in the middle of MBY's eight
    # parts, each in its own well and tap ring
    set row_s 55.6
    set sx {}
    for {set cell 0} {$cell < 9} {incr cell} {
        set xcell [expr {37.28 + $pitch * $cell}]
        lappend sx $xcell
        set name [expr {$cell == 4 ? "rf_mbyr" : "rf_mby_$cell"}]
        draw_device $name sky130_fd_pr__pfet_01v8_lvt $xcell $row_s w 5 l 0.35 nf 6 guard 1 full_metal 1

        # Join the lower gate heads, strap the odd strips low and the even
        # strips high with the tap ring
        for {set strip 0} {$strip <= 6} {incr strip} {
            set xs [expr {$xcell + 0.57 + 0.64 * $strip}]
            set y1 [expr {$row_s + ($strip % 2 ? 1.0 : 4.6)}]
            draw_paint m1 [expr {$xs - 0.16}] $y1 [expr {$xs + 0.16}] [expr {$y1 + 1.0}]
            draw_paint via1 [expr {$xs - 0.13}] [expr {$y1 + 0.1}] [expr {$xs + 0.13}] [expr {$y1 + 0.9}]
        }
        draw_paint m1 [expr {$xcell + 0.735}] [expr {$row_s + 0.395}] [expr {$xcell + 4.245}] [expr {$row_s + 0.625}]
        draw_paint m2 [expr {$xcell + 1.0}] [expr {$row_s + 1.0}] [expr {$xcell + 3.98}] [expr {$row_s + 2.0}]
        draw_paint m2 [expr {$xcell - 0.27}] [expr {$row_s + 4.6}] [expr {$xcell + 4.62}] [expr {$row_s + 5.6}]
        draw_via mcon [expr {$xcell - 0.085}] [expr {$row_s + 4.9}] [expr {$xcell + 0.085}] [expr {$row_s + 5.07}]
        draw_via via1 [expr {$xcell - 0.13}] [expr {$row_s + 4.86}] [expr {$xcell + 0.13}] [expr {$row_s + 5.12}]
        if {$cell == 4} continue

        # Drop MBY's drains to the DX bus and lift its sources to the VDD bus
        draw_paint via2 [expr {$xcell + 1.2}] [expr {$row_s + 1.1}] [expr {$xcell + 3.8}] [expr {$row_s + 1.9}]
        draw_via via2 [expr {$xcell + 0.6}] [expr {$row_s + 4.75}] [expr {$xcell + 3.9}] [expr {$row_s + 5.45}]
        draw_via via3 [expr {$xcell + 0.6}] [expr {$row_s + 4.75}] [expr {$xcell + 3.9}] [expr {$row_s + 5.45}]
    }
    set dx_bus [list [expr {$row_s + 1.0}] [expr {$row_s + 2.0}]]
    draw_paint m3 [lindex $sx 0] [lindex $dx_bus 0] [expr {[lindex $sx 8] + 4.0}] [lindex $dx_bus 1]
    draw_paint m4 37.0 [expr {$row_s + 4.5}] 116.5 [expr {$row_s + 5.7}]

    # Join the gates to BAND, which rises from the bottom edge on metal2
    set band_y [expr {$row_s + 6.035}]
    draw_paint m1 [expr {[lindex $sx 0] + 0.735}] $band_y 106.6 [expr {$band_y + 0.23}]
    draw_via via1 106.27 [expr {$band_y - 0.015}] 106.53 [expr {$band_y + 0.245}]
    draw_paint m2 106.2 0.38 106.6 [expr {$band_y + 0.3}]
    draw_via via2 106.26 0.42 106.54 0.88

    # R_D1 from the RFOUT bus to DX, R_D2 from DX to VDD
    set xd [lindex $rx 5]
    draw_paint m3 [expr {$xd + 1.0}] 35.6 [expr {$xd + 4.7}] $r1_b2
    draw_via via1 [expr {$xd + 1.1}] $r1_b1 [expr {$xd + 4.6}] $r1_b2
    draw_via via2 [expr {$xd + 1.1}] $r1_b1 [expr {$xd + 4.6}] $r1_b2
    foreach {y1 y2} [list $r1_t1 $r1_t2 $r2_b1 $r2_b2] {
        draw_via via1 [expr {$xd + 0.3}] $y1 [expr {$xd + 1.8}] $y2
        draw_via via2 [expr {$xd + 0.3}] $y1 [expr {$xd + 1.8}] $y2
    }
    draw_paint m3 [expr {$xd + 0.2}] $r1_t1 [expr {$xd + 1.9}] [lindex $dx_bus 1]
    foreach via {via1 via2 via3} {
        draw_via $via [expr {$xd + 3.0}] $r2_t1 [expr {$xd + 5.5}] $r2_t2
    }
    draw_paint m4 [expr {$xd + 2.9}] $r2_t1 [expr {$xd + 5.6}] [expr {$row_s + 5.7}]

    # VDD down the right edge to its pin
    draw_paint m4 113.5 0.3 116.5 [expr {$row_s + 5.7}]
    draw_via via3 113.7 0.4 116.3 1.4
    draw_paint m3 113.5 0.0 116.5 1.6
    draw_label VDD m3 113.5 0.0 116.5 1.0

    # DXR joins the two R_rep strings at their R_D end and MBYR's drain
    set mbyr [lindex $sx 4]
    set xr [expr {$mbyr + 2.2}]
    draw_paint m2 $xr $r1_b1 [expr {$xr + 0.6}] [expr {$row_s + 2.0}]
    foreach {y1 y2} [list $r1_b1 $r1_b2 $r2_b1 $r2_b2] {
        draw_via via1 [expr {$xr + 0.07}] $y1 [expr {$xr + 0.53}] $y2
    }

    # DREP from M2R's drain to the far end of the lower string and the top edge
    draw_paint m2 58.8 [expr {$row_m + 7.0}] 59.4 38.0
    draw_paint m2 58.8 37.6 104.6 38.0
    draw_paint m2 104.0 37.6 104.6 $height
    draw_via via1 104.07 $r1_b1 104.53 $r1_b2
    draw_label DREP m2 104.0 [expr {$height - 1.0}] 104.6 $height

    # VREP from the far end of the upper string and MBYR's source to the top edge
    draw_paint m2 102.5 $r2_b1 103.5 $height
    draw_via via1 102.67 $r2_b1 103.33 $r2_b2
    draw_paint m2 $xr [expr {$row_s + 4.6}] [expr {$xr + 0.6}] [expr {$row_s + 8.0}]
    draw_paint m2 $xr [expr {$row_s + 7.4}] 103.5 [expr {$row_s + 8.0}]
    draw_label VREP m2 102.5 [expr {$height - 1.0}] 103.5 $height

    # Tie the load-row dummies to ground
    set x0 [lindex $rx 0]
    draw_paint m1 37.0 20.4 38.25 $r2_t2
    draw_paint m1 $x0 $r1_b1 [expr {$x0 + 5.73}] $r2_t2
    set x10 [lindex $rx 10]
    draw_paint m1 $x10 $r1_b1 [expr {$x10 + 5.73}] $r2_t2
    draw_paint m4 111.5 34.0 112.34 [expr {$r1_b2 + 0.1}]
    foreach via {via1 via2 via3} {
        draw_via $via 111.6 $r1_b1 112.2 $r1_b2
    }

    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}
