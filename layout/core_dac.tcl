# Bias DAC part of lna_core

# Draw the bias DAC with the lower-left corner at (x, y) and return its box
proc core_dac_draw {x y} {
    draw_origin $x $y
    set width 103.0
    set height 70.0

    # Make the device cells once
    set common {guard 0 full_metal 1}
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 6 l 3 nf 2 topc 0 botc 1 {*}$common]
    set half [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 6 l 3 nf 1 topc 0 botc 1 {*}$common]
    set pinv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.15 nf 1 topc 0 botc 1 {*}$common]
    set ninv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 0.5 l 0.15 nf 1 topc 1 botc 0 {*}$common]
    set nsmall [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 1 l 0.15 nf 1 topc 1 botc 0 {*}$common]
    set niso [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 0.15 nf 1 topc 1 botc 0 {*}$common]

    # Set the floorplan, a unit array on a 7.5 x 7.8 um pitch inside a ring of
    # dummies, with the source switches, the inverters and the VSS rail below it
    set ax 8.0
    set ay 18.21
    set px 7.5
    set py 7.8
    set right [expr {$ax + 12 * $px}]
    set top [expr {$ay + 6 * $py}]
    set yvss 1.2
    set yp 8.345
    set yvr 9.855
    set ys 12.055
    set yin [expr {$yp - 1.4}]

    # Assign the units, bottom row first. Digits are code bits, R the reference
    # and P its half cell, r and p the reference units that BAND adds, B the
    # base, C and c the I_C units (c added by BAND), H the half unit and X a
    # dummy. Every group is point-symmetric about the centre unit (MU0),
    # which cancels a linear gradient, except for the half cells and the
    # seventh base unit. The two references' half cells mirror each other
    # beside MU0, and so do H and the seventh base unit. The pairs were also chosen so that both sides of each
    # carry hold nearly equal sums of squared distance from the centre, which
    # cancels most of a bowl-shaped gradient as well.
    set map {
        {X C 2 3 4 3 4 2 1 3 X}
        {4 B B 4 R B r 4 B 4 c}
        {X 4 3 4 P 0 p 4 3 4 X}
        {c 4 B 4 r H R 4 B B 4}
        {X 3 1 2 4 3 4 3 2 C X}
    }
    set source {R SR P SR r SR2 p SR2 B SBASE C SC c SC2 H SH X GREF
        4 S4 3 S3 2 S2 1 S1 0 S0}
    set drain {R GREF P GREF r GREF p GREF B VB C VC c VC H VB X GREF
        4 VB 3 VB 2 VB 1 VB 0 VB}
    set order {GREF VB VC SR SR2 SBASE SC SC2 S4 S3 S2 S1 S0 SH}

    # Give every net its own metal3 bus column
    set bus {GREF 9.78 VB 14.28 VC 16.28 SR 20.32 SBASE 24.32 SC 32.64
        S4 36.04 S3 46.6 S2 51.44 S1 55.34 S0 58.22 SH 61.12 SR2 64.34 SC2 68.34}

    # Paint one n-well under the array, the switches and the inverter pfets
    draw_paint nwell [expr {$ax - 4.7}] [expr {$yp - 1.0}] [expr {$right + 4.7}] [expr {$top + 4.34}]

    # Place the dummy ring
    for {set row 0} {$row <= 6} {incr row} {
        for {set col 0} {$col <= 12} {incr col} {
            if {$row == 0 || $row == 6 || $col == 0 || $col == 12} {
                draw_place dac_dummy_${row}_$col $unit [expr {$ax + $col * $px}] [expr {$ay + $row * $py}]
            }
        }
    }

    # Short every dummy to VDD with metal1 bands joined to the tap ring
    draw_paint m1 [expr {$ax - 4.4}] [expr {$ay - 4.22}] [expr {$right + 4.4}] [expr {$ay + 3.18}]
    draw_paint m1 [expr {$ax - 4.4}] [expr {$top - 3.255}] [expr {$right + 4.4}] [expr {$top + 4.04}]
    draw_paint m1 [expr {$ax - 4.4}] [expr {$ay - 4.22}] [expr {$ax + 3.405}] [expr {$top + 4.04}]
    draw_paint m1 [expr {$right - 3.405}] [expr {$ay - 4.22}] [expr {$right + 4.4}] [expr {$top + 4.04}]

    # Draw n-tap strips between the rows and up both sides
    for {set row -1} {$row <= 6} {incr row} {
        set yt [expr {$ay + $row * $py + 3.725}]
        draw_tap nsd nsc [expr {$ax - 4.25}] $yt [expr {$right + 4.25}] [expr {$yt + 0.17}] \
            [expr {$row == -1 || $row == 6}]
    }
    foreach xt [list [expr {$ax - 4.25}] [expr {$right + 4.08}]] {
        draw_tap nsd nsc $xt [expr {$ay - 4.075}] [expr {$xt + 0.17}] [expr {$top + 3.895}] 1
    }

    # Place the units and wire each row to its own metal2 tracks
    set bustop {}
    set busland {}
    for {set r 0} {$r < 5} {incr r} {
        set cy [expr {$ay + ($r + 1) * $py}]
        set letters [lindex $map $r]

        # Give a track to every net that the row uses, GREF lowest
        set used {GREF}
        foreach letter $letters {
            lappend used [dict get $source $letter] [dict get $drain $letter]
        }
        set tracks {}
        set k 0
        foreach net $order {
            if {$net in $used} {
                dict set tracks $net [expr {$cy - 2.5 + 0.6 * $k}]
                incr k
            }
        }
        set taps {}
        dict for {net yt} $tracks {
            dict set taps $net [list [dict get $bus $net]]
        }

        # Place the units, drop vias from their strips to the tracks
        set first {}
        set last {}
        for {set c 0} {$c < 11} {incr c} {
            set letter [lindex $letters $c]
            set cx [expr {$ax + ($c + 1) * $px}]
            if {$first eq ""} {set first $cx}
            set last $cx
            set snet [dict get $source $letter]
            set dnet [dict get $drain $letter]
            if {$letter in {H P p}} {
                draw_place dac_unit_${r}_$c $half [expr {$cx - 1.645}] $cy
                set strips [list [expr {$cx - 3.29}] $snet $cx $dnet]
            } else {
                draw_place dac_unit_${r}_$c $unit $cx $cy
                set strips [list [expr {$cx - 3.29}] $snet $cx $dnet [expr {$cx + 3.29}] $snet]
            }
            foreach {xs net} $strips {
                draw_via1 $xs [dict get $tracks $net]
                dict lappend taps $net $xs
            }

            # Tie the gate line up to the GREF track
            set xg [expr {$cx - 1.645}]
            set yg [dict get $tracks GREF]
            draw_paint m1 [expr {$xg - 0.13}] [expr {$cy - 3.255}] [expr {$xg + 0.13}] $yg
            draw_via1 $xg $yg
            dict lappend taps GREF $xg
        }

        # Join the gate contacts of the row
        draw_paint m1 [expr {$first - 3.125}] [expr {$cy - 3.255}] [expr {$last + 3.125}] [expr {$cy - 3.025}]

        # Run each track from its bus to its last via
        dict for {net yt} $tracks {
            set xs [lsort -real [dict get $taps $net]]
            draw_paint m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.16}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.16}]
            draw_via2 [dict get $bus $net] $yt
            dict set bustop $net $yt
        }
    }

    # Draw the VDD tap rail between the switches and the inverters, tied to the ring
    draw_tap nsd nsc [expr {$ax - 4.25}] [expr {$yvr - 0.085}] [expr {$right + 4.25}] [expr {$yvr + 0.085}] 1
    draw_paint m1 [expr {$ax - 4.4}] [expr {$yvr - 0.3}] [expr {$right + 4.4}] [expr {$yvr + 0.3}]
    draw_paint m1 [expr {$ax - 4.4}] $yvr [expr {$ax - 3.9}] [expr {$ay - 4.22}]
    draw_paint m1 [expr {$right + 3.9}] $yvr [expr {$right + 4.4}] [expr {$ay - 4.22}]

    # Draw the VSS substrate tap rail along the bottom
    draw_tap psd psc 0.645 [expr {$yvss - 0.085}] 69.355 [expr {$yvss + 0.085}] 1
    draw_paint m1 0.2 [expr {$yvss - 0.3}] 69.5 [expr {$yvss + 0.3}]

    # Draw the source switches, one finger per unit and one device per group.
    # Even strips carry the group's source node and odd strips VDD.
    set switches {
        SR 2 19.0 VSS
        SBASE 7 23.0 VSS
        SC 2 31.8 VSS
        S4 16 35.2 CODE4
        S3 8 44.8 CODE3
        S2 4 50.6 CODE2
        S1 2 54.5 CODE1
        S0 1 57.4 CODE0
        SH 1 60.3 HALF
        SR2 2 63.5 BAND
        SC2 2 67.5 BANDB
    }
    foreach {net nf bar input} $switches {
        set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        set strip0 [expr {$bar + 0.6}]
        set xsw [expr {$strip0 + $nf * $pitch / 2.0}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
            w 2 l 0.15 nf $nf topc 1 botc 1 {*}$common]
        draw_place dac_sw_[string tolower $net] $cell $xsw $ys

        # Strap the strips to the source line (top) and the VDD line (bottom)
        set busx [dict get $bus $net]
        set even [list $busx]
        set odd {}
        for {set s 0} {$s <= $nf} {incr s} {
            set xs [expr {$strip0 + $s * $pitch}]
            if {$s % 2 == 0} {
                draw_via1 $xs [expr {$ys + 0.45}]
                lappend even $xs
            } else {
                draw_via1 $xs [expr {$ys - 0.45}]
                lappend odd $xs
            }
        }
        set even [lsort -real $even]
        set odd [lsort -real $odd]
        draw_paint m2 [expr {[lindex $even 0] - 0.2}] [expr {$ys + 0.29}] [expr {[lindex $even end] + 0.2}] [expr {$ys + 0.61}]
        draw_paint m2 [expr {[lindex $odd 0] - 0.2}] [expr {$ys - 0.61}] [expr {[lindex $odd end] + 0.2}] [expr {$ys - 0.29}]
        draw_via2 $busx [expr {$ys + 0.45}]
        dict set busland $net [expr {$ys + 0.45}]

        # Drop the VDD line to the tap rail
        set x1 [expr {$strip0 + $pitch}]
        draw_paint m2 [expr {$x1 - 0.13}] $yvr [expr {$x1 + 0.13}] [expr {$ys - 0.45}]
        draw_via1 $x1 $yvr

        # Join the interleaved gate contacts through a bar on the left
        set lastgate [expr {$strip0 + ($nf - 0.5) * $pitch + 0.145}]
        draw_paint m1 [expr {$bar - 0.15}] [expr {$ys + 1.205}] $lastgate [expr {$ys + 1.435}]
        draw_paint m1 [expr {$bar - 0.15}] [expr {$ys - 1.435}] $lastgate [expr {$ys - 1.205}]
        draw_paint m1 [expr {$bar - 0.15}] [expr {$ys - 1.435}] [expr {$bar + 0.15}] [expr {$ys + 1.435}]
        draw_via1 $bar [expr {$ys - 0.9}]

        # Tie the gates of the always-on groups to VSS
        if {$input eq "VSS"} {
            draw_paint m2 [expr {$bar - 0.13}] $yvss [expr {$bar + 0.13}] [expr {$ys - 0.9}]
            draw_via1 $bar $yvss
            continue
        }

        # Take BANDB over from the BAND inverter, which drives both added groups
        if {$input eq "BANDB"} {
            draw_via1 $bar [expr {$yp + 0.18}]
            draw_paint m2 [expr {$band_bar - 0.13}] [expr {$yp + 0.05}] [expr {$bar + 0.13}] [expr {$yp + 0.31}]
            draw_paint m2 [expr {$bar - 0.13}] [expr {$yp + 0.05}] [expr {$bar + 0.13}] [expr {$ys - 0.9}]
            continue
        }
        set band_bar $bar

        # Place the group's inverter below, with its drain under the gate bar
        set xi [expr {$bar + 0.22}]
        set name [string tolower $input]
        draw_place dac_minvp_$name $pinv $xi $yp
        draw_place dac_minvn_$name $ninv $xi [expr {$yp - 2.44}]
        draw_via1 $bar [expr {$yp + 0.18}]
        draw_via1 $bar [expr {$yp - 2.595}]
        draw_paint m2 [expr {$bar - 0.13}] [expr {$yp - 2.595}] [expr {$bar + 0.13}] [expr {$ys - 0.9}]
        draw_paint m1 [expr {$xi + 0.105}] [expr {$yp + 0.68}] [expr {$xi + 0.335}] $yvr
        draw_paint m1 [expr {$xi + 0.105}] $yvss [expr {$xi + 0.335}] [expr {$yp - 2.845}]

        # Bring the input from the bottom edge to the joined gates
        draw_paint m1 [expr {$xi - 0.145}] [expr {$yp - 2.185}] [expr {$xi + 0.145}] [expr {$yp - 0.525}]
        draw_paint m1 $xi [expr {$yin - 0.16}] [expr {$xi + 0.93}] [expr {$yin + 0.16}]
        draw_via1 [expr {$xi + 0.8}] $yin
        draw_paint m2 [expr {$xi + 0.67}] 0 [expr {$xi + 0.93}] $yin
        draw_label $input m2 [expr {$xi + 0.67}] 0 [expr {$xi + 0.93}] 0.5
        if {$input eq "BAND"} {
            set band_x [expr {$xi + 0.8}]
        }
    }

    # Carry BAND to the right of the DAC and up to the bypass switches
    draw_via2 $band_x 3.0
    draw_paint m3 [expr {$band_x - 0.2}] 2.8 106.6 3.2
    draw_paint m3 106.2 2.8 106.6 $height

    # Place the power-down pair, MOFF to pull GREF up and MISO to open IREF
    set xb 10.0
    draw_place dac_moff $pinv $xb $yp
    draw_place dac_miso $niso $xb [expr {$yp - 4.19}]
    draw_via1 [expr {$xb - 0.22}] [expr {$yp + 0.18}]
    draw_via1 [expr {$xb - 0.22}] [expr {$yp - 2.69}]
    draw_paint m2 [expr {$xb - 0.35}] [expr {$yp - 2.69}] [expr {$xb - 0.09}] [expr {$yp + 0.18}]
    draw_via2 [expr {$xb - 0.22}] $yin
    dict set busland GREF $yin
    draw_paint m1 [expr {$xb + 0.105}] [expr {$yp + 0.68}] [expr {$xb + 0.335}] $yvr
    draw_paint m1 [expr {$xb - 0.145}] [expr {$yp - 2.185}] [expr {$xb + 0.145}] [expr {$yp - 0.525}]
    draw_paint m1 $xb [expr {$yin - 0.16}] [expr {$xb + 0.93}] [expr {$yin + 0.16}]
    draw_via1 [expr {$xb + 0.8}] $yin

    # Bring IREF from the bottom edge to the MISO source
    draw_via1 [expr {$xb + 0.22}] [expr {$yp - 5.99}]
    draw_paint m2 [expr {$xb + 0.09}] 0 [expr {$xb + 0.35}] [expr {$yp - 5.99}]
    draw_label IREF m2 [expr {$xb + 0.09}] 0 [expr {$xb + 0.35}] 0.5

    # Place the PD inverter and take PDB to the pair's gates
    set xa 12.2
    draw_place dac_minvp_pd $pinv $xa $yp
    draw_place dac_minvn_pd $ninv $xa [expr {$yp - 2.44}]
    draw_via1 [expr {$xa - 0.22}] [expr {$yp + 0.18}]
    draw_via1 [expr {$xa - 0.22}] [expr {$yp - 2.595}]
    draw_paint m2 [expr {$xa - 0.35}] [expr {$yp - 2.595}] [expr {$xa - 0.09}] [expr {$yp + 0.18}]
    draw_paint m2 [expr {$xb + 0.8}] [expr {$yin - 0.13}] [expr {$xa - 0.22}] [expr {$yin + 0.13}]
    draw_paint m1 [expr {$xa + 0.105}] [expr {$yp + 0.68}] [expr {$xa + 0.335}] $yvr
    draw_paint m1 [expr {$xa + 0.105}] $yvss [expr {$xa + 0.335}] [expr {$yp - 2.845}]
    draw_paint m1 [expr {$xa - 0.145}] [expr {$yp - 2.185}] [expr {$xa + 0.145}] [expr {$yp - 0.525}]

    # Place the PD pull-downs of VB and VC
    set xc 14.5
    set xd 16.5
    set yn [expr {$yp - 2.69}]
    draw_place dac_mpdb $nsmall $xc $yn
    draw_place dac_mpdc $nsmall $xd $yn
    foreach xn [list $xc $xd] net {VB VC} {
        draw_via1 [expr {$xn - 0.22}] [expr {$yn - 0.155}]
        draw_paint m2 [expr {$xn - 0.35}] [expr {$yn - 0.7}] [expr {$xn - 0.09}] [expr {$yn - 0.155}]
        draw_via2 [expr {$xn - 0.22}] [expr {$yn - 0.7}]
        dict set busland $net [expr {$yn - 0.7}]
        draw_paint m1 [expr {$xn + 0.105}] $yvss [expr {$xn + 0.335}] [expr {$yn - 0.655}]
        draw_paint m1 [expr {$xn - 0.145}] [expr {$yp - 1.955}] [expr {$xn + 0.145}] $yin
    }

    # Run PD along the gates and down to the bottom edge
    draw_paint m1 $xa [expr {$yin - 0.16}] [expr {$xd + 0.145}] [expr {$yin + 0.16}]
    draw_via1 [expr {$xa + 0.8}] $yin
    draw_paint m2 [expr {$xa + 0.67}] 0 [expr {$xa + 0.93}] $yin
    draw_label PD m2 [expr {$xa + 0.67}] 0 [expr {$xa + 0.93}] 0.5

    # Run the buses, VB and GREF down to the bottom edge and VC up to the top edge
    dict for {net xbus} $bus {
        set y1 [dict get $busland $net]
        set y2 [expr {[dict get $bustop $net] + 0.2}]
        if {$net in {VB GREF}} {set y1 0}
        if {$net eq "VC"} {set y2 $height}
        draw_paint m3 [expr {$xbus - 0.2}] $y1 [expr {$xbus + 0.2}] $y2
    }
    set xvb [dict get $bus VB]
    set xvc [dict get $bus VC]
    set xgref [dict get $bus GREF]
    draw_label IDAC m3 [expr {$xvb - 0.2}] 0 [expr {$xvb + 0.2}] 0.5
    draw_label GREF m3 [expr {$xgref - 0.2}] 0 [expr {$xgref + 0.2}] 0.5
    draw_label VC m3 [expr {$xvc - 0.2}] [expr {$height - 0.5}] [expr {$xvc + 0.2}] $height

    # Take VSS up the left edge to the top
    draw_paint m2 0.3 [expr {$yvss - 0.16}] 1.9 [expr {$yvss + 1.0}]
    draw_paint via1 0.4 [expr {$yvss - 0.13}] 1.8 [expr {$yvss + 0.13}]
    draw_paint m3 0 [expr {$yvss - 0.3}] 2.0 $height
    draw_paint via2 0.4 [expr {$yvss + 0.56}] 1.8 [expr {$yvss + 0.84}]
    draw_label VSS m3 0 [expr {$height - 0.5}] 2.0 $height

    # Take VDD from the top band of the ring to the top edge
    draw_paint m2 70.1 [expr {$top + 0.84}] 71.9 [expr {$top + 2.1}]
    draw_paint via1 70.2 [expr {$top + 0.94}] 71.8 [expr {$top + 1.2}]
    draw_paint m3 70.0 [expr {$top + 1.6}] 72.0 $height
    draw_paint via2 70.2 [expr {$top + 1.7}] 71.8 [expr {$top + 1.98}]
    draw_label VDD m3 70.0 [expr {$height - 0.5}] 72.0 $height

    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}
