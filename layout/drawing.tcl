# Drawing helpers shared by the cell scripts

# Convert microns to Magic's internal grid of 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc via_m1_m2 {x y} {
    centred_box $x $y 0.26 0.26
    sky130::via1_draw
}

proc via_m2_m3 {x y} {
    centred_box $x $y 0.28 0.28
    sky130::via2_draw
}

proc via_m3_m4 {x y} {
    centred_box $x $y 0.32 0.32
    sky130::via3_draw
}
