# track_probe layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Drop a via1 on a gate contact bar, metal1 grown left and right only
proc probe_gate_via {x y} {
    draw_paint m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a tap contact strip with its diffusion, local interconnect, mcon and metal1 rail
proc probe_tap {diff contact x1 x2 y} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    draw_paint $diff [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    draw_paint li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    draw_paint $contact $x1 $y1 $x2 $y2
    draw_paint mcon $x1 $y1 $x2 $y2
    draw_paint m1 [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
}

# Tie a metal1 rail to a metal3 strap above it, via1 and via2 in alternate slots
proc probe_strap {x1 x2 y} {
    draw_paint m2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    set slot 0
    for {set x [expr {$x1 + 0.3}]} {$x + 1.5 < $x2} {set x [expr {$x + 2.0}]} {
        if {$slot % 2 == 0} {
            draw_paint via1 $x [expr {$y - 0.13}] [expr {$x + 1.5}] [expr {$y + 0.13}]
        } else {
            draw_paint via2 $x [expr {$y - 0.14}] [expr {$x + 1.5}] [expr {$y + 0.14}]
        }
        incr slot
    }
}

# Run a metal2 track from x1 to x2, covering the via pads at both ends
proc probe_track {y x1 x2} {
    draw_paint m2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

load track_probe

# Set the outline and the rows
set width 28.0
set height 19.0
set y_vss 1.0
set y_nmos 4.6
set y_ptap 7.65
set y_ntap 9.1
set y_pmos 13.2
set y_vdd 17.25
set y_rail 11.0
set y_inv 9.6
set y_switch 12.8
set tap_end 22.2

# Give each net of the probe row its own metal2 track
set track_gref 9.88
set track_nm 11.2
set track_sl 13.0
set track_sh 13.6
set track_drep 15.0
set track_mirror 3.4

# Make the device cells once
set common {guard 0 full_metal 1}
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 6 l 3 nf 1 topc 1 botc 1 {*}$common]
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 4 nf 1 topc 1 botc 1 {*}$common]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 topc 0 botc 1 {*}$common]
set pinv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 topc 0 botc 1 {*}$common]
set ninv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 1 topc 1 botc 0 {*}$common]

# Paint one n-well over the probe row, the switches and the inverter pfets
draw_paint nwell 0.2 8.4 [expr {$width - 0.2}] 18.0

# Draw the supply straps and their tap rails
probe_tap psd psc 0.6 [expr {$width - 0.6}] $y_vss
probe_tap nsd nsc 0.6 [expr {$width - 0.8}] $y_vdd
probe_strap 0.5 [expr {$width - 0.5}] $y_vss
probe_strap 0.5 [expr {$width - 0.5}] $y_vdd
draw_paint m3 0 0 $width 2.0
draw_paint m3 0 [expr {$height - 2.0}] $width $height
draw_label VSS m3 0 0 $width 2.0
draw_label VDD m3 0 [expr {$height - 2.0}] $width $height

# Draw the taps between the mirror row and the probe row
probe_tap psd psc 0.6 $tap_end $y_ptap
probe_tap nsd nsc 0.6 $tap_end $y_ntap

# Place the probe row, dummy H L H dummy, on a 4.4 um pitch. H is half of
# MPH and L is MPL, so both share one centroid.
set row_x {2.6 7.0 11.4 15.8 20.2}
set row_names {probe_dummy_0 probe_mph_0 probe_mpl probe_mph_1 probe_dummy_1}
foreach name $row_names x $row_x {
    draw_place $name $unit $x $y_pmos
}

# Join the gate contacts of the three fingers, top and bottom
set gate_y1 [expr {$y_pmos - 3.435}]
set gate_y2 [expr {$y_pmos + 3.435}]
set first [expr {[lindex $row_x 1] - 1.48}]
set last [expr {[lindex $row_x 3] + 1.48}]
draw_paint m1 $first $gate_y1 $last [expr {$gate_y1 + 0.23}]
draw_paint m1 $first [expr {$gate_y2 - 0.23}] $last $gate_y2

# Short each dummy to VDD, strips and gate bars to both n-tap rails
foreach x [list [lindex $row_x 0] [lindex $row_x 4]] {
    draw_paint m1 [expr {$x - 1.76}] [expr {$y_ntap - 0.3}] [expr {$x - 1.3}] [expr {$y_vdd + 0.3}]
    draw_paint m1 [expr {$x + 1.3}] [expr {$y_ntap - 0.3}] [expr {$x + 1.76}] [expr {$y_vdd + 0.3}]
}

# Tie the fingers' strips to their tracks, MPH's sources outside and drains inside
set strips [list \
    [expr {[lindex $row_x 1] - 1.645}] $track_sh \
    [expr {[lindex $row_x 1] + 1.645}] $track_nm \
    [expr {[lindex $row_x 2] - 1.645}] $track_drep \
    [expr {[lindex $row_x 2] + 1.645}] $track_sl \
    [expr {[lindex $row_x 3] - 1.645}] $track_nm \
    [expr {[lindex $row_x 3] + 1.645}] $track_sh]
foreach {x y} $strips {
    draw_via1 $x $y
}

# Place the mirror row, dummy MND MNO dummy, on a 5 um pitch
set mirror_x {3.9 8.9 13.9 18.9}
set mirror_names {probe_mirror_dummy_0 probe_mnd probe_mno probe_mirror_dummy_1}
foreach name $mirror_names x $mirror_x {
    draw_place $name $mirror $x $y_nmos
}
lassign $mirror_x x_dummy_0 x_mnd x_mno x_dummy_1

# Short each mirror dummy to VSS between the bottom rail and the tap above
foreach x [list $x_dummy_0 $x_dummy_1] {
    draw_paint m1 [expr {$x - 2.26}] [expr {$y_vss - 0.3}] [expr {$x - 1.8}] [expr {$y_ptap + 0.3}]
    draw_paint m1 [expr {$x + 1.8}] [expr {$y_vss - 0.3}] [expr {$x + 2.26}] [expr {$y_ptap + 0.3}]
}

# Join the pair's upper gate bars and tie MND's drain to both of its own
set mirror_top [expr {$y_nmos + 2.16}]
draw_paint m1 [expr {$x_mnd - 1.98}] $mirror_top [expr {$x_mno + 1.98}] [expr {$mirror_top + 0.23}]
set x_nm [expr {$x_mnd - 2.08}]
draw_paint m1 [expr {$x_mnd - 2.26}] [expr {$y_nmos - 2.39}] [expr {$x_mnd - 1.9}] [expr {$mirror_top + 0.23}]

# Drop the shared sources between the pair to the VSS rail
draw_paint m1 [expr {$x_mnd + 2.12}] $y_vss [expr {$x_mno - 2.12}] [expr {$y_nmos - 1.9}]

# Take NM from MND over metal3 up to the probe row track
draw_via1 $x_nm $track_mirror
draw_paint m2 [expr {$x_nm - 0.185}] $track_mirror [expr {$x_nm + 0.185}] 4.2
draw_via2 $x_nm 4.2
draw_paint m3 [expr {$x_nm - 0.2}] 4.2 [expr {$x_nm + 0.2}] $track_nm
draw_via2 $x_nm $track_nm

# Take DREP from MNO's drain over metal3 up to the probe row track
set x_drep [expr {$x_mno + 2.145}]
draw_via1 $x_drep 3.9
draw_paint m2 [expr {$x_drep - 0.185}] 3.9 [expr {$x_drep + 0.185}] 4.5
draw_via2 $x_drep 4.5
draw_paint m3 [expr {$x_drep - 0.2}] 4.5 [expr {$x_drep + 0.2}] $track_drep
draw_via2 $x_drep $track_drep

# Lift GREF from the joined lower gate bars
probe_gate_via [lindex $row_x 2] $track_gref

# Draw the switch drive, an inverter below each switch with its drain
# under the switch's gate bar, LOW on the left and HIGH on the right
probe_tap nsd nsc 22.6 [expr {$width - 0.8}] $y_rail
draw_paint m1 [expr {[lindex $row_x 4] + 1.3}] [expr {$y_rail - 0.3}] [expr {$width - 0.5}] [expr {$y_rail + 0.3}]
draw_paint m1 [expr {$width - 1.0}] [expr {$y_rail - 0.3}] [expr {$width - 0.5}] [expr {$y_vdd + 0.3}]
set drive {low 23.0 7.9 sl probe_swl probe_minvlp probe_minvln
    high 25.2 8.6 sh probe_swh probe_minvhp probe_minvhn}
foreach {probe bar y_in track name_switch name_p name_n} $drive {
    set xi [expr {$bar + 0.22}]
    set xs [expr {$bar + 0.82}]
    draw_place $name_p $pinv $xi $y_inv
    draw_place $name_n $ninv $xi [expr {$y_inv - 2.44}]
    draw_place $name_switch $switch $xs $y_switch

    # Join the inverter gates and bring the input out on metal3
    draw_paint m1 [expr {$xi - 0.145}] [expr {$y_inv - 2.185}] [expr {$xi + 0.145}] [expr {$y_inv - 0.525}]
    draw_paint m1 $xi [expr {$y_in - 0.16}] [expr {$xi + 0.93}] [expr {$y_in + 0.16}]
    draw_via1 [expr {$xi + 0.8}] $y_in
    draw_paint m2 [expr {$xi + 0.8}] [expr {$y_in - 0.13}] [expr {$xi + 1.3}] [expr {$y_in + 0.13}]
    draw_via2 [expr {$xi + 1.3}] $y_in
    draw_paint m3 [expr {$xi + 1.3}] [expr {$y_in - 0.2}] $width [expr {$y_in + 0.2}]
    set port_$probe $y_in

    # Run the sources to the rails, the pfet's up to the local VDD rail
    draw_paint m1 [expr {$xi + 0.105}] [expr {$y_inv + 0.68}] [expr {$xi + 0.335}] $y_rail
    draw_paint m1 [expr {$xi + 0.105}] $y_vss [expr {$xi + 0.335}] [expr {$y_inv - 2.845}]

    # Carry the inverter output on metal2 up to the switch gate
    set y_gate [expr {$y_switch - 1.14}]
    draw_via1 $bar [expr {$y_inv + 0.18}]
    draw_via1 $bar [expr {$y_inv - 2.595}]
    draw_paint m2 [expr {$bar - 0.13}] [expr {$y_inv - 2.595}] [expr {$bar + 0.13}] $y_gate
    draw_paint m1 [expr {$bar - 0.15}] [expr {$y_switch - 1.255}] [expr {$xs + 0.145}] [expr {$y_switch - 1.025}]
    probe_gate_via $bar $y_gate

    # Tie the switch source down to the rail and its drain to the probe track
    set x_source [expr {$xs + 0.22}]
    draw_via1 $x_source [expr {$y_switch - 0.6}]
    draw_paint m2 [expr {$x_source - 0.13}] $y_rail [expr {$x_source + 0.13}] [expr {$y_switch - 0.6}]
    draw_via1 $x_source $y_rail
    set drain_$track [expr {$xs - 0.22}]
    draw_via1 [set drain_$track] [set track_$track]
}

# Tap the substrate beside the inverter nfets and MNOFF
probe_tap psd psc 22.6 [expr {$width - 0.8}] 5.4

# Place MNOFF under the HIGH inverter, gate on HIGHB, source on its VSS line
set x_off 25.2
set y_off 3.555
draw_place probe_mnoff $ninv $x_off $y_off
probe_gate_via $x_off [expr {$y_off + 0.37}]
draw_paint m2 [expr {$x_off - 0.13}] [expr {$y_off + 0.37}] [expr {$x_off + 0.13}] [expr {$y_inv - 2.595}]
draw_paint m1 [expr {$x_off + 0.105}] [expr {$y_off - 0.405}] [expr {$x_off + 0.555}] [expr {$y_off + 0.095}]
draw_via1 [expr {$x_off - 0.22}] $track_mirror

# Run the metal2 tracks
probe_track $track_gref 0.4 [lindex $row_x 2]
probe_track $track_nm $x_nm [expr {[lindex $row_x 3] - 1.645}]
probe_track $track_sl [expr {[lindex $row_x 2] + 1.645}] $drain_sl
probe_track $track_sh [expr {[lindex $row_x 1] - 1.645}] $drain_sh
probe_track $track_drep 0.4 $x_drep
probe_track $track_mirror $x_nm [expr {$x_off - 0.22}]

# Bring GREF and DREP out on the left edge, the probe inputs on the right edge
draw_via2 0.6 $track_gref
draw_via2 0.6 $track_drep
draw_paint m3 0 [expr {$track_gref - 0.6}] 1.2 [expr {$track_gref + 0.6}]
draw_paint m3 0 [expr {$track_drep - 0.6}] 1.2 [expr {$track_drep + 0.6}]
draw_label GREF m3 0 [expr {$track_gref - 0.6}] 1.2 [expr {$track_gref + 0.6}]
draw_label DREP m3 0 [expr {$track_drep - 0.6}] 1.2 [expr {$track_drep + 0.6}]
set right [expr {$width - 1.2}]
draw_paint m3 $right [expr {$port_low - 1.3}] $width [expr {$port_low + 0.2}]
draw_paint m3 $right [expr {$port_high - 0.2}] $width [expr {$port_high + 1.0}]
draw_label PROBE_LOW m3 $right [expr {$port_low - 1.3}] $width [expr {$port_low + 0.2}]
draw_label PROBE_HIGH m3 $right [expr {$port_high - 0.2}] $width [expr {$port_high + 1.0}]

# Number the ports in the schematic's order
set index 1
foreach net {VDD VSS GREF PROBE_LOW PROBE_HIGH DREP} {
    findlabel $net
    port make $index
    incr index
}

# Write the GDS before any DRC, which changes the output style
select top cell
gds write track_probe.gds
quit -noprompt
