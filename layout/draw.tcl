# Drawing procedures shared by the layout scripts

# Place every later shape relative to a part's origin, in microns
set draw_x0 0.0
set draw_y0 0.0
proc draw_origin {x y} {
    global draw_x0 draw_y0
    set draw_x0 $x
    set draw_y0 $y
}

# Set the box over a rectangle, corners in any order
proc draw_box {x1 y1 x2 y2} {
    global draw_x0 draw_y0
    box [format %.3fum [expr {$draw_x0 + min($x1, $x2)}]] [format %.3fum [expr {$draw_y0 + min($y1, $y2)}]] \
        [format %.3fum [expr {$draw_x0 + max($x1, $x2)}]] [format %.3fum [expr {$draw_y0 + max($y1, $y2)}]]
}

# Paint a layer over a rectangle
proc draw_paint {layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    paint $layer
}

# Label a net on one metal
proc draw_label {name layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Drop a via over an area with both of its metals grown around it
proc draw_via {via x1 y1 x2 y2} {
    lassign [dict get {mcon {li m1 0.07} via1 {m1 m2 0.07} via2 {m2 m3 0.07} via3 {m3 m4 0.07}
        via4 {m4 m5 0.2}} $via] lower upper grow
    foreach metal [list $lower $upper] {
        draw_paint $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    draw_paint $via $x1 $y1 $x2 $y2
}

# Drop a via1 centred on (x, y), metal1 grown up and down, metal2 left and right
proc draw_via1 {x y} {
    draw_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 centred on (x, y)
proc draw_via2 {x y} {
    draw_paint m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    draw_paint m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Paint a tap strip: diffusion, contact and local interconnect, with contacts
# to metal1 unless mcon is 0
proc draw_tap {diff contact x1 y1 x2 y2 {mcon 1}} {
    draw_paint $diff [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    draw_paint li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    draw_paint $contact $x1 $y1 $x2 $y2
    if {$mcon} {
        draw_paint mcon $x1 $y1 $x2 $y2
    }
}

# Make one kit device with the lower-left corner of its boundary at (x, y)
proc draw_device {name device x y args} {
    draw_box $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    select clear
}

# Place a device cell made earlier with its own origin at (x, y)
proc draw_place {name cell x y} {
    global draw_x0 draw_y0
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {$draw_x0 + $x}]] [format %.3fum [expr {$draw_y0 + $y}]]
    identify $name
    select clear
}
