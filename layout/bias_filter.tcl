# bias_filter layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

load bias_filter

set width 73.9
set height 36.4

# VSS strap along the bottom edge over a substrate tap row
draw_paint m3 0.0 0.0 $width 2.4
draw_paint psd 0.5 0.9 [expr {$width - 0.5}] 1.4
draw_paint psc 0.62 1.065 [expr {$width - 0.62}] 1.235
draw_paint li 0.54 1.065 [expr {$width - 0.54}] 1.235
draw_paint mcon 0.62 1.065 [expr {$width - 0.62}] 1.235
draw_paint m1 0.4 0.75 [expr {$width - 0.4}] 1.55
draw_paint via1 0.5 0.85 [expr {$width - 0.5}] 1.45
draw_paint m2 0.4 0.4 [expr {$width - 0.4}] 2.1
draw_paint via2 0.5 1.65 [expr {$width - 0.5}] 1.95
draw_label VSS m3 0.0 0.0 $width 2.4

# R_f between two dummies at the kit's pitch, heads at the bottom and top
set res_y 3.6
set res_length 31.16
set pitch 0.83
set res_x {}
foreach name {res_dummy_0 res_f res_dummy_1} index {0 1 2} {
    set x [expr {1.0 + $pitch * $index}]
    draw_device $name sky130_fd_pr__res_high_po_0p35 $x $res_y l 27 guard 0
    lappend res_x [expr {$x + 0.175}]
}
lassign $res_x dummy_left res_centre dummy_right
set res_top [expr {$res_y + $res_length}]

# Tie both heads of each dummy to the tap row along its own body
foreach xc [list $dummy_left $dummy_right] {
    draw_paint m1 [expr {$xc - 0.125}] 0.75 [expr {$xc + 0.125}] [expr {$res_top - 0.03}]
}

# Take VB from the lower head of R_f to the left edge
draw_via via1 [expr {$res_centre - 0.14}] 4.1 [expr {$res_centre + 0.14}] 4.7
draw_paint m2 0.0 4.03 [expr {$res_centre + 0.21}] 4.77
draw_via via2 0.15 4.1 0.75 4.7
draw_paint m3 0.0 3.8 1.2 5.0
draw_label VB m3 0.0 3.8 1.2 5.0

# C_f: two MIM units side by side, bottom plates on the VSS strap
set cap_y 2.4
set cap_x {7.5 40.96}
foreach name {cap_f_0 cap_f_1} x $cap_x {
    draw_device $name sky130_fd_pr__cap_mim_m3_1 $x $cap_y w 30 l 30
}

# FILT bus above the MIMs, from the upper head of R_f to both top plates
set bus_y1 34.1
set bus_y2 35.3
draw_paint m3 1.6 $bus_y1 [expr {[lindex $cap_x 1] + 31.5}] $bus_y2
draw_via via1 [expr {$res_centre - 0.14}] 34.2 [expr {$res_centre + 0.14}] 34.6
draw_via via2 [expr {$res_centre - 0.14}] 34.2 [expr {$res_centre + 0.14}] 34.6
foreach x $cap_x {
    draw_paint m4 [expr {$x + 12.0}] 32.0 [expr {$x + 18.0}] $bus_y2
    draw_paint via3 [expr {$x + 12.2}] [expr {$bus_y1 + 0.2}] [expr {$x + 17.8}] [expr {$bus_y2 - 0.2}]
}
draw_paint m3 39.2 $bus_y2 40.7 $height
draw_label FILT m3 39.2 [expr {$height - 1.0}] 40.7 $height

# PD pull-down in the gap beside R_f, drain next to the FILT head. The gate
# is contacted at the lower end only, because a lone upper gate head is below
# the metal1 minimum area.
set mpd_x 5.2
set mpd_y 30.0
set diff_y [expr {$mpd_y + 0.155}]
draw_device mpd sky130_fd_pr__nfet_01v8 [expr {$mpd_x - 0.79}] [expr {$mpd_y - 1.13}] \
    w 1 l 0.15 nf 1 guard 1 topc 0 botc 1

# Tie the source and the tap ring to the right dummy's ground line
draw_paint m1 [expr {$dummy_right - 0.125}] [expr {$diff_y - 0.25}] [expr {$mpd_x - 0.105}] [expr {$diff_y + 0.25}]
draw_paint mcon [expr {$mpd_x - 0.875}] [expr {$diff_y - 0.2}] [expr {$mpd_x - 0.705}] [expr {$diff_y + 0.2}]

# Lift the drain onto the FILT bus
draw_paint m1 [expr {$mpd_x + 0.105}] [expr {$diff_y - 0.25}] [expr {$mpd_x + 1.5}] [expr {$diff_y + 0.25}]
draw_via via1 [expr {$mpd_x + 1.1}] [expr {$diff_y - 0.14}] [expr {$mpd_x + 1.4}] [expr {$diff_y + 0.14}]
draw_paint m2 [expr {$mpd_x + 1.03}] [expr {$diff_y - 0.21}] [expr {$mpd_x + 1.47}] [expr {$bus_y2 - 0.1}]
draw_via via2 [expr {$mpd_x + 1.1}] [expr {$bus_y1 + 0.2}] [expr {$mpd_x + 1.4}] [expr {$bus_y2 - 0.2}]

# Bring PD from the gate head to the left edge
draw_paint m1 [expr {$mpd_x - 0.145}] 28.2 [expr {$mpd_x + 0.145}] [expr {$mpd_y - 0.505}]
draw_via via1 [expr {$mpd_x - 0.13}] 27.95 [expr {$mpd_x + 0.13}] 28.45
draw_paint m2 0.0 27.88 [expr {$mpd_x + 0.2}] 28.52
draw_via via2 0.15 27.95 0.75 28.45
draw_paint m3 0.0 27.6 1.2 28.8
draw_label PD m3 0.0 27.6 1.2 28.8

# Number the ports in the schematic's order
set index 1
foreach net {VSS VB FILT PD} {
    findlabel $net
    port make $index
    incr index
}

# Write the GDS before any DRC, which changes the output style
select top cell
gds write bias_filter.gds
quit -noprompt
