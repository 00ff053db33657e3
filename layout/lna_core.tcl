# lna_core layout

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here core_rf.tcl]
source [file join $here core_dac.tcl]

# Join a metal3 stub below to a metal3 stub above through a metal4 track.
# Each net gets its own track height, so tracks only cross metal3 risers.
proc core_join {x_low x_high y_low y_track y_high width} {
    set half [expr {$width / 2.0}]
    set top [expr {$y_track + $width}]
    draw_paint m3 [expr {$x_low - $half}] $y_low [expr {$x_low + $half}] $top
    draw_paint m3 [expr {$x_high - $half}] $y_track [expr {$x_high + $half}] $y_high
    draw_paint m4 [expr {min($x_low, $x_high) - $half}] $y_track [expr {max($x_low, $x_high) + $half}] $top
    foreach x [list $x_low $x_high] {
        draw_paint via3 [expr {$x - $half + 0.1}] [expr {$y_track + 0.1}] [expr {$x + $half - 0.1}] [expr {$top - 0.1}]
    }
}

load lna_core

# Place the DAC at the origin and the amplifier above it
set dac [core_dac_draw 0 0]
set rf_y 80.0
set rf [core_rf_draw 0 $rf_y]
draw_origin 0 0

# Join the cascode bias and the supplies across the gap
set dac_top [lindex $dac 3]
core_join 16.28 85.5 $dac_top 71.5 [expr {$rf_y + 1.0}] 0.8
core_join 1.0 100.0 $dac_top 73.5 [expr {$rf_y + 1.0}] 2.0
core_join 71.0 115.0 $dac_top 76.5 [expr {$rf_y + 1.0}] 2.0

# Carry BAND straight up the right side to the bypass switches
draw_paint m3 106.2 $dac_top 106.6 [expr {$rf_y + 0.9}]

# Number the ports in the schematic's order
set index 1
foreach net {VDD VSS RFIN RFS RFOUT IREF PD CODE4 CODE3 CODE2 CODE1 CODE0 HALF BAND VB IDAC VREP DREP FILT GREF} {
    findlabel $net
    port make $index
    incr index
}

# Write the GDS before any DRC, which changes the output style
select top cell
gds write lna_core.gds
quit -noprompt
