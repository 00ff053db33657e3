# emelna_macro layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Join a vertical metal2 wire to a horizontal metal3 wire at (x, y)
proc macro_corner {x y} {
    draw_via via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Run a metal2 wire up or down, 0.4 um wide, centred on x
proc macro_vertical {x y1 y2} {
    draw_paint m2 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# Run a metal3 wire across, 0.4 um wide, centred on y
proc macro_horizontal {y x1 x2} {
    draw_paint m3 [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

# Place a cell with the lower-left corner of its bounding box at (x, y)
proc macro_place {cell name x y {orientation 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orientation
    identify $name
    select clear
}

# Read the drawn blocks and the routed logic
foreach block {lna_core strongarm bias_filter track_probe} {
    gds read ../$block.gds
}
# The kit's cells keep their own GDS, because the layers that Magic would
# write again for them break the kit's NPC spacing rule
gds readonly true
gds read ../../flow/results/sky130hd/emelna_sar/base/6_final.gds
gds readonly false

load emelna_macro

# Place the logic at the bottom edge and the core above it.
# The logic's code pins were placed 20 um left of the core's DAC inputs, so
# the code bus runs straight up between them.
set logic_x 20.0
set core_y 100.0
macro_place emelna_sar logic $logic_x 0
macro_place lna_core core 0 $core_y

# Reach each logic pin's drawn metal, which stops short of the block's edge,
# because the flow draws the last fraction of a micron on the pin layer alone
foreach pin_x {20.01 30.13 40.25 50.37} {
    set x [expr {$logic_x + $pin_x}]
    draw_paint m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 1.0
}
draw_paint m3 $logic_x 74.31 [expr {$logic_x + 1.0}] 74.61
foreach pin_y {71.74 68.34 64.94 61.54} {
    draw_paint m3 [expr {$logic_x + 79.0}] [expr {$pin_y - 0.15}] [expr {$logic_x + 80.0}] [expr {$pin_y + 0.15}]
}

# Code bus, each wire as wide as both pins together above the logic's edge
foreach {core_x1 core_x2 logic_x_pin} {
    36.06 36.38 16.33  45.66 45.98 25.99  51.46 51.78 31.51
    55.36 55.68 35.65  58.26 58.58 38.41  61.16 61.48 41.17
} {
    set pin_x [expr {$logic_x + $logic_x_pin}]
    draw_paint m2 [expr {$pin_x - 0.07}] 78.8 [expr {$pin_x + 0.07}] 80.0
    draw_paint m2 [expr {min($core_x1, $pin_x - 0.07)}] 80.0 [expr {max($core_x2, $pin_x + 0.07)}] [expr {$core_y + 0.5}]
}

# Reference and power-down straight up from the bottom edge
draw_paint m2 10.06 0 10.38 [expr {$core_y + 0.5}]
draw_paint m2 12.84 0 13.16 [expr {$core_y + 0.5}]
set logic_pd_y 74.46
macro_horizontal $logic_pd_y 12.8 [expr {$logic_x + 0.4}]
macro_corner 13.0 $logic_pd_y

# Channel east of the core: the ground and supply straps on metal5, then
# metal2 columns for the signals that climb to the blocks above the core
set vss_strap {133.5 136.5}
set vdd_strap {138.1 141.1}
set column(STROBE) 142.0
set column(CMP) 143.2
set column(PROBE_LOW) 144.4
set column(PROBE_HIGH) 145.6
set column(PD) 146.8
set column(GREF) 148.0
set column(VB) 149.2
set width 150.5
set height 395.0

# Logic pins on its right edge to their columns
foreach {net pin_y} {STROBE 71.74 CMP 68.34 PROBE_LOW 64.94 PROBE_HIGH 61.54} {
    macro_horizontal $pin_y [expr {$logic_x + 79.6}] $column($net)
    macro_corner $column($net) $pin_y
    set column_low($net) $pin_y
}

# Core pins under the core to their columns, each on a level of its own
# GREF and IDAC leave the core on metal3, so they come down on metal3, and
# GREF, the western one, turns below IDAC's riser.
draw_paint m3 9.58 96.3 9.98 [expr {$core_y + 0.5}]
macro_horizontal 96.5 9.58 $column(GREF)
macro_corner $column(GREF) 96.5
set column_low(GREF) 96.5
draw_paint m3 14.08 98.3 14.48 [expr {$core_y + 0.5}]
macro_horizontal 98.5 14.08 $column(VB)
macro_corner $column(VB) 98.5
set column_low(VB) 98.5
macro_corner 13.0 95.5
macro_horizontal 95.5 13.0 $column(PD)
macro_corner $column(PD) 95.5
set column_low(PD) 95.5

# Code and band pins down to the bottom edge, east of the logic
set bottom_pins {}
foreach {net wire_x level pin_x} {
    CODE4 36.22 94.5 103.0  CODE3 45.86 93.5 105.0  CODE2 51.61 92.5 107.0
    CODE1 55.54 91.5 109.0  CODE0 58.42 90.5 111.0
} {
    macro_corner $wire_x $level
    macro_horizontal $level $wire_x $pin_x
    macro_corner $pin_x $level
    macro_vertical $pin_x 0 $level
    lappend bottom_pins $net $pin_x
}
draw_paint m2 64.335 97.3 64.705 [expr {$core_y + 0.5}]
macro_corner 64.52 97.5
macro_horizontal 97.5 64.52 113.0
macro_corner 113.0 97.5
macro_vertical 113.0 0 97.5
lappend bottom_pins BAND 113.0

# Core supplies: its ground and supply tracks on metal4 run out of its east
# side to the straps, the supply track passing under the ground strap
lassign $vss_strap vss_x1 vss_x2
lassign $vdd_strap vdd_x1 vdd_x2
draw_paint m4 100.0 [expr {$core_y + 73.5}] $vss_x2 [expr {$core_y + 75.5}]
draw_via via4 [expr {$vss_x1 + 0.2}] [expr {$core_y + 73.8}] [expr {$vss_x2 - 0.2}] [expr {$core_y + 75.2}]
draw_paint m4 115.0 [expr {$core_y + 76.5}] $vdd_x2 [expr {$core_y + 78.5}]
draw_via via4 [expr {$vdd_x1 + 0.2}] [expr {$core_y + 76.8}] [expr {$vdd_x2 - 0.2}] [expr {$core_y + 78.2}]

# Logic supplies: its metal5 stripes run east to the straps, and each supply
# stripe steps down to metal4 to pass under the ground strap
foreach stripe_y {24.48 51.68} {
    draw_paint m5 [expr {$logic_x + 69.0}] [expr {$stripe_y - 0.8}] $vss_x2 [expr {$stripe_y + 0.8}]
}
foreach stripe_y {38.08 65.28} {
    set jog_x [expr {$vss_x1 - 3.4}]
    draw_paint m5 [expr {$logic_x + 69.0}] [expr {$stripe_y - 0.8}] [expr {$jog_x + 1.6}] [expr {$stripe_y + 0.8}]
    draw_via via4 [expr {$jog_x + 0.2}] [expr {$stripe_y - 0.6}] [expr {$jog_x + 1.4}] [expr {$stripe_y + 0.6}]
    draw_paint m4 $jog_x [expr {$stripe_y - 0.8}] $vdd_x2 [expr {$stripe_y + 0.8}]
    draw_via via4 [expr {$vdd_x1 + 0.2}] [expr {$stripe_y - 0.6}] [expr {$vdd_x2 - 0.2}] [expr {$stripe_y + 0.6}]
}

# RF output across the channel to the east edge
draw_paint m3 118.0 [expr {$core_y + 115.6}] $width [expr {$core_y + 116.9}]

# Blocks above the core: the bias filter turned so that FILT faces the core,
# the probes beside it, and the comparator above the probes, mirrored so that
# INN faces D_rep's riser
set core_top [expr {$core_y + 152.0}]
set band_y [expr {$core_top + 8.0}]
set probe_x 78.5
set comparator_y [expr {$band_y + 24.0}]
macro_place bias_filter filter 0 $band_y 180
macro_place track_probe probe $probe_x $band_y
macro_place strongarm comparator $probe_x $comparator_y h

# FILT from the core's top edge to the filter
draw_paint m2 34.9 [expr {$core_top - 0.5}] 35.45 [expr {$core_top + 2.3}]
macro_corner 35.175 [expr {$core_top + 2.0}]
draw_paint m3 33.2 [expr {$core_top + 1.68}] 35.5 [expr {$band_y + 1.1}]

# Nets between the core's top edge and the blocks above it, each on a level
# of its own, with the risers to the blocks between the filter and the probes
set riser(PD) 74.6
set riser(VB) 75.6
set riser(GREF) 76.6
set riser(DREP) 77.6
set lane(VB) [expr {$core_top + 1.0}]
set lane(VREP) [expr {$core_top + 2.0}]
set lane(DREP) [expr {$core_top + 3.0}]
set lane(GREF) [expr {$core_top + 4.0}]
set lane(PD) [expr {$core_top + 5.0}]

# V_B from the core to its column, which also carries the DAC's output, and
# up to the filter
draw_paint m2 56.72 [expr {$core_top - 0.5}] 57.32 $lane(VB)
macro_corner 57.02 $lane(VB)
macro_horizontal $lane(VB) 57.02 $column(VB)
macro_corner $column(VB) $lane(VB)
macro_vertical $column(VB) $column_low(VB) $lane(VB)
set filter_vb_y [expr {$band_y + 32.0}]
macro_corner $riser(VB) $lane(VB)
macro_vertical $riser(VB) $lane(VB) $filter_vb_y
macro_corner $riser(VB) $filter_vb_y
macro_horizontal $filter_vb_y 72.7 $riser(VB)

# Bring a net down its column to its lane, west along the lane to its riser,
# and up the riser to a pin stub that spans x1 to x2
proc macro_climb {net pin_y x1 x2} {
    global column column_low lane riser
    macro_vertical $column($net) $column_low($net) $lane($net)
    macro_corner $column($net) $lane($net)
    macro_horizontal $lane($net) $riser($net) $column($net)
    macro_corner $riser($net) $lane($net)
    macro_vertical $riser($net) $lane($net) $pin_y
    macro_corner $riser($net) $pin_y
    macro_horizontal $pin_y $x1 $x2
}

# Power-down from its column to the filter, and the DAC reference gate to
# the probes
macro_climb PD [expr {$band_y + 8.2}] 72.7 $riser(PD)
macro_climb GREF [expr {$band_y + 9.88}] $riser(GREF) [expr {$probe_x + 1.2}]

# D_rep from the core to the probes and the comparator's INN
set probe_drep_y [expr {$band_y + 15.0}]
set comparator_inn_y [expr {$comparator_y + 41.65}]
draw_paint m2 104.0 [expr {$core_top - 0.5}] 104.6 $lane(DREP)
macro_corner 104.3 $lane(DREP)
macro_horizontal $lane(DREP) $riser(DREP) 104.3
macro_corner $riser(DREP) $lane(DREP)
macro_vertical $riser(DREP) $lane(DREP) $comparator_inn_y
foreach y [list $probe_drep_y $comparator_inn_y] {
    macro_corner $riser(DREP) $y
    macro_horizontal $y $riser(DREP) [expr {$probe_x + 1.0}]
}

# Replica load's top to the supply strap, rising on metal4 past the levels
# above it to a via clear of them
lassign $vdd_strap vdd_x1 vdd_x2
draw_paint m2 102.5 [expr {$core_top - 0.5}] 103.5 $lane(VREP)
macro_corner 103.0 $lane(VREP)
macro_horizontal $lane(VREP) 103.0 [expr {$vdd_x1 + 1.8}]
draw_via via3 [expr {$vdd_x1 + 1.3}] [expr {$lane(VREP) - 0.2}] [expr {$vdd_x1 + 1.7}] [expr {$lane(VREP) + 0.2}]
draw_paint m4 [expr {$vdd_x1 + 0.9}] [expr {$lane(VREP) - 0.3}] [expr {$vdd_x1 + 2.5}] [expr {$band_y - 0.5}]
draw_via via4 [expr {$vdd_x1 + 1.1}] [expr {$band_y - 1.9}] [expr {$vdd_x1 + 2.3}] [expr {$band_y - 0.7}]

# Probe controls from their columns to the probes' east edge
set probe_east [expr {$probe_x + 28.0}]
foreach {net pin_y} [list PROBE_LOW [expr {$band_y + 7.35}] PROBE_HIGH [expr {$band_y + 9.0}]] {
    macro_vertical $column($net) $column_low($net) $pin_y
    macro_corner $column($net) $pin_y
    macro_horizontal $pin_y [expr {$probe_east - 1.2}] $column($net)
}

# Comparator strobe from its column to CLK, and the target from the east edge
# to INP
set comparator_east [expr {$probe_x + 54.0}]
set comparator_clk_y [expr {$comparator_y + 50.5}]
macro_vertical $column(STROBE) $column_low(STROBE) $comparator_clk_y
macro_corner $column(STROBE) $comparator_clk_y
macro_horizontal $comparator_clk_y [expr {$comparator_east - 1.0}] $column(STROBE)
draw_paint m3 [expr {$comparator_east - 1.0}] [expr {$comparator_inn_y - 0.5}] $width [expr {$comparator_inn_y + 0.5}]

# Decision over the top of the comparator and down its column, clear of D_rep
set comparator_cmp_y [expr {$comparator_y + 50.5}]
set over_y [expr {$height - 0.32}]
macro_horizontal $comparator_cmp_y $riser(DREP) [expr {$probe_x + 1.0}]
macro_corner $riser(DREP) $comparator_cmp_y
macro_vertical $riser(DREP) $comparator_cmp_y $over_y
macro_corner $riser(DREP) $over_y
macro_horizontal $over_y $riser(DREP) $column(CMP)
macro_corner $column(CMP) $over_y
macro_vertical $column(CMP) $column_low(CMP) $over_y

# Supply and ground of the blocks above the core to the straps
proc macro_stack {x1 y1 x2 y2} {
    draw_via via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    draw_via via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.3}]
}
set comparator_top [expr {$comparator_y + 108.9}]
draw_paint m3 $probe_east $band_y $vss_x2 [expr {$band_y + 2.0}]
macro_stack $vss_x1 $band_y $vss_x2 [expr {$band_y + 2.0}]
draw_paint m3 $probe_east [expr {$band_y + 17.0}] $vdd_x2 [expr {$band_y + 19.0}]
macro_stack $vdd_x1 [expr {$band_y + 17.0}] $vdd_x2 [expr {$band_y + 19.0}]
draw_paint m3 $comparator_east $comparator_y $vss_x2 [expr {$comparator_y + 2.0}]
macro_stack $vss_x1 $comparator_y $vss_x2 [expr {$comparator_y + 2.0}]
draw_paint m3 $comparator_east [expr {$comparator_top - 2.0}] $vdd_x2 $comparator_top
macro_stack $vdd_x1 [expr {$comparator_top - 2.0}] $vdd_x2 $comparator_top

# The filter's ground strap, now along its top, reaches the ground strap on
# metal5 over the comparator, which has no metal5
set filter_top [expr {$band_y + 36.4}]
macro_stack 68.5 [expr {$filter_top - 2.4}] 73.5 $filter_top
draw_paint m5 68.5 [expr {$filter_top - 2.4}] $vss_x2 $filter_top

# Straps the whole height of the blocks
draw_paint m5 $vss_x1 0 $vss_x2 $comparator_top
draw_paint m5 $vdd_x1 0 $vdd_x2 $comparator_top

# Ports on the edges
draw_label VDD m5 $vdd_x1 0 $vdd_x2 3.0
draw_label VSS m5 $vss_x1 0 $vss_x2 3.0
draw_label RFIN m3 0 [expr {$core_y + 92.0}] 1.0 [expr {$core_y + 100.0}]
draw_label RFS m3 0 [expr {$core_y + 82.0}] 1.0 [expr {$core_y + 86.9}]
draw_label RFOUT m3 [expr {$width - 1.0}] [expr {$core_y + 115.6}] $width [expr {$core_y + 116.9}]
draw_label IREF m2 10.06 0 10.38 0.5
draw_label VTGT m3 [expr {$width - 1.0}] [expr {$comparator_inn_y - 0.5}] $width [expr {$comparator_inn_y + 0.5}]
foreach {net pin_x} {CLK 20.01 EN 30.13 TRACK 40.25 DONE 50.37} {
    set x [expr {$logic_x + $pin_x}]
    draw_label $net m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.5
}
draw_label PD m2 12.84 0 13.16 0.5
foreach {net pin_x} $bottom_pins {
    draw_label $net m2 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] 0.5
}

# Number the ports in the schematic's order
set index 1
foreach net {VDD VSS RFIN RFS RFOUT IREF VTGT CLK EN PD TRACK BAND CODE4 CODE3 CODE2 CODE1 CODE0 DONE} {
    findlabel $net
    port make $index
    incr index
}

# Write the LEF, with everything but the pins hidden, then the GDS
select top cell
lef write emelna_macro.lef -hide
gds write emelna_macro.gds
quit -noprompt
