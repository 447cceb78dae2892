# VCO output buffer layout

# The p half is drawn above the axis at y = 0 and the n half is its mirror image below, so
# that lp and ln see the same wiring. Every shape of the n half is drawn at its p-half place
# and mirrored by the procedures below.

# Wiring pitches
set track_pitch 0.9
set track_width 0.4
set riser_width 0.4
set riser_pitch 1.0
set spine_pitch 1.2

# Offsets inside the kit's MOS cells with their own guard ring and gate contacts on top only.
# Measured from the generators in this kit, relative to the point where the cell is placed.
set stripe_x0 0.57
set stripe_y0 0.475
set finger_extra 0.29
set ring_right_extra 0.655
set pad_gap {p 0.205 n 0.16}
set ring_top_gap {p 0.92 n 0.87}
set slot_width 4.0

set layout_dir build/layout
file mkdir $layout_dir

# Convert microns to Magic's internal grid of 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

# Map a p-half y to the half being drawn
set side p
proc side_y {y} {
    global side
    return [expr {$side eq "p" ? $y : -$y}]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [side_y $y1]
    set y2 [side_y $y2]
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc centred_box {x y width height} {
    set y [side_y $y]
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    set_box [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc via_li_m1 {x y} {
    centred_box $x $y 0.17 0.17
    sky130::mcon_draw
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

# Mirror a placed cell into the n half
# Magic refuses to place a cell on an exact copy of itself, so an n-half cell is generated
# aside, flipped in place and then moved to the mirror of its p-half box.
set aside 500
proc place_y {y} {
    global side aside
    return [expr {$side eq "p" ? $y : $y + $aside}]
}
proc settle_cell {name} {
    global side aside
    if {$side eq "p"} return
    select cell $name
    lassign [box values] x1 y1 x2 y2
    upsidedown
    select cell $name
    move to ${x1}i [expr {[grid $aside] - $y2}]i
    select clear
}

# Record a pin that a riser takes up to its net's track
proc add_pin {net x y layer} {
    global row_pins
    lappend row_pins [list $net $x $y $layer]
}

# Top of a MOS cell placed at y
proc mos_top {device w fingers y} {
    global stripe_y0 ring_top_gap
    set polarity [string index $device 0]
    return [expr {$y + $stripe_y0 + double($w) / $fingers + [dict get $ring_top_gap $polarity] + 0.2}]
}

# Place one MOS device with its straps and stacks
# Even stripes are the source, odd stripes the drain. The drain bar runs on metal 1 below the
# guard ring, the source strap on metal 2 near the top of the stripes, the gate bar on metal 1
# over the top contacts.
proc place_mos {name device w l fingers drain gate source bulk x y} {
    global stripe_x0 stripe_y0 finger_extra pad_gap riser_pitch side
    set polarity [string index $device 0]
    set finger_w [expr {double($w) / $fingers}]
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $fingers
    dict set params botc 0
    dict set params guard 1
    set_box $x [place_y $y] $x [place_y $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    settle_cell $name

    set pitch [expr {$l + $finger_extra}]
    set stripe_bottom [expr {$y + $stripe_y0}]
    set stripe_top [expr {$stripe_bottom + $finger_w}]
    set pad_bottom [expr {$stripe_top + [dict get $pad_gap $polarity]}]
    set ring_top [mos_top $device $w $fingers $y]
    set ring_top [expr {$ring_top - 0.2}]

    set bulk_x $x
    set source_x [expr {$x + $riser_pitch}]
    set drain_x [expr {$x + 2 * $riser_pitch}]
    set gate_x [expr {$x + 3 * $riser_pitch}]

    # Strap the sources
    set strap_y [expr {$stripe_top - 0.45}]
    set first [expr {$x + $stripe_x0}]
    set last_source [expr {$x + $stripe_x0 + 2 * ($fingers / 2) * $pitch}]
    rect m2 [expr {min($first, $source_x) - 0.2}] [expr {$strap_y - 0.25}] \
        [expr {max($last_source, $source_x) + 0.2}] [expr {$strap_y + 0.25}]
    for {set i 0} {$i <= $fingers} {incr i 2} {
        via_m1_m2 [expr {$x + $stripe_x0 + $i * $pitch}] $strap_y
    }
    via_m2_m3 $source_x $strap_y
    add_pin $source $source_x $strap_y m3

    # Bring the drains down to their bar
    set bar_y [expr {$y - 0.35}]
    set first_drain [expr {$x + $stripe_x0 + $pitch}]
    set last_drain [expr {$x + $stripe_x0 + (2 * (($fingers - 1) / 2) + 1) * $pitch}]
    for {set i 1} {$i <= $fingers} {incr i 2} {
        set stripe_x [expr {$x + $stripe_x0 + $i * $pitch}]
        rect m1 [expr {$stripe_x - 0.115}] $bar_y [expr {$stripe_x + 0.115}] [expr {$stripe_bottom + 0.1}]
    }
    rect m1 [expr {min($first_drain, $drain_x) - 0.2}] [expr {$bar_y - 0.2}] \
        [expr {max($last_drain, $drain_x) + 0.2}] [expr {$bar_y + 0.2}]
    via_m1_m2 $drain_x $bar_y
    via_m2_m3 $drain_x $bar_y
    add_pin $drain $drain_x $bar_y m3

    # Join the gate contacts
    set gate_y [expr {$pad_bottom + 0.25}]
    rect m1 [expr {$x + $stripe_x0 + 0.165}] $pad_bottom \
        [expr {max($x + $stripe_x0 + $fingers * $pitch - 0.165, $gate_x + 0.2)}] [expr {$pad_bottom + 0.23}]
    via_m1_m2 $gate_x $gate_y
    via_m2_m3 $gate_x $gate_y
    add_pin $gate $gate_x $gate_y m3

    # Tie the guard ring at its upper left corner
    set corner_y [expr {$ring_top - 0.085}]
    via_li_m1 $bulk_x $corner_y
    via_m1_m2 $bulk_x $corner_y
    via_m2_m3 $bulk_x $corner_y
    add_pin $bulk $bulk_x $corner_y m3
}

# Place one bias resistor of four series segments lying along the row
# Both ends leave from the left pads, so the resistor's two nets stay beside the amplifier.
# The offsets are measured from the kit's four-segment cell after the quarter turn.
set resistor_width 20.82
set resistor_height 4.5
proc place_resistor {name l end_a end_b bulk x y} {
    global resistor_width
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l [expr {$l / 4.0}]
    dict set params nx 4
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    rotate 90
    select cell $name
    move to [grid $x]i [grid [place_y $y]]i
    select clear
    settle_cell $name

    # Join the segments in series
    set pad_left [expr {$x + 0.86}]
    set pad_right [expr {$x + 2.965}]
    set far_left [expr {$x + $resistor_width - 2.965}]
    set far_right [expr {$x + $resistor_width - 0.86}]
    set pad_y {}
    for {set k 0} {$k < 4} {incr k} {
        lappend pad_y [expr {$y + 1.005 + 0.83 * $k}]
    }
    rect m1 $far_left [expr {[lindex $pad_y 0] - 0.125}] $far_right [expr {[lindex $pad_y 1] + 0.125}]
    rect m1 $pad_left [expr {[lindex $pad_y 1] - 0.125}] $pad_right [expr {[lindex $pad_y 2] + 0.125}]
    rect m1 $far_left [expr {[lindex $pad_y 2] - 0.125}] $far_right [expr {[lindex $pad_y 3] + 0.125}]

    # Take the free ends up from the first and last pads
    set a_x [expr {$x + 1.26}]
    set b_x [expr {$x + 2.56}]
    via_m1_m2 $a_x [lindex $pad_y 0]
    via_m2_m3 $a_x [lindex $pad_y 0]
    add_pin $end_a $a_x [lindex $pad_y 0] m3
    via_m1_m2 $b_x [lindex $pad_y 3]
    via_m2_m3 $b_x [lindex $pad_y 3]
    add_pin $end_b $b_x [lindex $pad_y 3] m3

    # Tie the guard ring at its upper left corner
    set corner_x [expr {$x + 0.265}]
    set corner_y [expr {$y + 4.235}]
    via_li_m1 $corner_x $corner_y
    via_m1_m2 $corner_x $corner_y
    via_m2_m3 $corner_x $corner_y
    add_pin $bulk $corner_x $corner_y m3
}

# Place one MIM capacitor and return the point where its top plate is met
# The bottom plate leaves on its metal 4 strip on the right, because metal 3 is the plate itself.
proc place_capacitor {name w l bottom x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    set_box $x [place_y $y] $x [place_y $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    settle_cell $name

    set bottom_x [expr {$x + $w + 1.6}]
    set plate_y [expr {$y + $l / 2.0 + 0.2}]
    add_pin $bottom $bottom_x $plate_y m4
    return [list [expr {$x + 0.395}] $plate_y]
}

# Devices
# Each line: instance, kind, w, l, fingers, then d g s b as in the schematic.
# Every device is one finger. At l = 0.15 the generator staggers the gate contacts of a
# multi-finger device to both ends, where the bottom contact meets the drain bar.
proc device {name kind w l fingers drain gate source bulk} {
    global device
    set device($name) [list $kind $w $l $fingers $drain $gate $source $bulk]
}
device mn_amp_p    nfet_01v8 0.84 0.15 1 amp_p     gate_p  foot_p vss ;# first slot, its gate next to the spine of gate_p
device mp_amp_p    pfet_01v8 1.68 0.15 1 amp_p     gate_p  vdd    vdd ;# above its NMOS, so gate_p is one spine
device mn_amp_n    nfet_01v8 0.84 0.15 1 amp_n     gate_n  vss    vss ;# mirror of the p side
device mp_amp_n    pfet_01v8 1.68 0.15 1 amp_n     gate_n  head_n vdd ;# mirror of the p side
device mn_foot_p   nfet_01v8 4.2  0.15 1 foot_p    en      vss    vss ;# beside the amplifier whose source it carries
device mp_head_n   pfet_01v8 8.4  0.15 1 head_n    en_b    vdd    vdd ;# mirror of the footer's slot in the other row
device mn_en_b     nfet_01v8 0.42 0.15 1 en_b      en      vss    vss ;# last slot, the mirror of the divider's driver
device mp_en_b     pfet_01v8 0.84 0.15 1 en_b      en      vdd    vdd ;# last slot, the mirror of the divider's driver
device mn_sq_p     nfet_01v8 0.84 0.15 1 sq_p      amp_p   vss    vss ;# next to the amplifier that it squares
device mp_sq_p     pfet_01v8 1.68 0.15 1 sq_p      amp_p   vdd    vdd ;# next to the amplifier that it squares
device mn_sq_n     nfet_01v8 0.84 0.15 1 sq_n      amp_n   vss    vss ;# mirror of the p side
device mp_sq_n     pfet_01v8 1.68 0.15 1 sq_n      amp_n   vdd    vdd ;# mirror of the p side
device mn_lock_n   nfet_01v8 0.42 0.15 1 sq_p      sq_n    vss    vss ;# in the half of its output, beside the squarer
device mp_lock_n   pfet_01v8 0.84 0.15 1 sq_p      sq_n    vdd    vdd ;# in the half of its output, beside the squarer
device mn_lock_p   nfet_01v8 0.42 0.15 1 sq_n      sq_p    vss    vss ;# mirror of the other lock pair
device mp_lock_p   pfet_01v8 0.84 0.15 1 sq_n      sq_p    vdd    vdd ;# mirror of the other lock pair
device mn_dummy    nfet_01v8 0.84 0.15 1 dummy     sq_p    vss    vss ;# mirror of the divider's first inverter
device mp_dummy    pfet_01v8 1.68 0.15 1 dummy     sq_p    vdd    vdd ;# mirror of the divider's first inverter
device mn_div_pre  nfet_01v8 0.84 0.15 1 div_pre   sq_n    vss    vss ;# same slot as the dummy, so sq_n carries the same wiring
device mp_div_pre  pfet_01v8 1.68 0.15 1 div_pre   sq_n    vdd    vdd ;# same slot as the dummy
device mn_pre_p    nfet_01v8 1.26 0.15 1 pre_p     sq_p    vss    vss ;# next to the driver that it feeds
device mp_pre_p    pfet_01v8 2.52 0.15 1 pre_p     sq_p    vdd    vdd ;# next to the driver that it feeds
device mn_pre_n    nfet_01v8 1.26 0.15 1 pre_n     sq_n    vss    vss ;# mirror of the p side
device mp_pre_n    pfet_01v8 2.52 0.15 1 pre_n     sq_n    vdd    vdd ;# mirror of the p side
device mn_out_p    nfet_01v8 3.78 0.15 1 clk_out   pre_p   vss    vss ;# at the far end from lp, beside the output spine
device mp_out_p    pfet_01v8 7.56 0.15 1 clk_out   pre_p   vdd    vdd ;# at the far end from lp, beside the output spine
device mn_out_n    nfet_01v8 3.78 0.15 1 clk_out_b pre_n   vss    vss ;# mirror of the p side
device mp_out_n    pfet_01v8 7.56 0.15 1 clk_out_b pre_n   vdd    vdd ;# mirror of the p side
device mn_div      nfet_01v8 2.1  0.15 1 clk_div   div_pre vss    vss ;# last slot, the farthest place from ln
device mp_div      pfet_01v8 4.2  0.15 1 clk_div   div_pre vdd    vdd ;# last slot, the farthest place from ln

# Rows from the axis outward
# Each slot holds the p half's device and the n half's device at its mirror place.
set rows {
    passives {}
    nmos {{mn_amp_p mn_amp_n} {mn_foot_p -} {mn_sq_p mn_sq_n} {mn_lock_n mn_lock_p}
          {mn_dummy mn_div_pre} {mn_pre_p mn_pre_n} {mn_out_p mn_out_n} {mn_en_b mn_div}}
    pmos {{mp_amp_p mp_amp_n} {- mp_head_n} {mp_sq_p mp_sq_n} {mp_lock_n mp_lock_p}
          {mp_dummy mp_div_pre} {mp_pre_p mp_pre_n} {mp_out_p mp_out_n} {mp_en_b mp_div}}
}

# Order the tracks of a channel from the row outward
# Each entry names the p half's net and the n half's net. The half's own sq net runs first,
# because it has the most risers, and the other half's sq net runs near the far end. Nets that
# swing in antiphase are kept apart, because their coupling counts twice: a quiet net runs
# between gate and amp, and each sq net runs beside nets of its own phase.
set track_roles {
    {sq_p sq_n} {clk_out clk_out_b} {en clk_div} {pre_p pre_n} {amp_p amp_n} {foot_p head_n}
    {gate_p gate_n} {vss vss} {vdd vdd} {dummy div_pre} {sq_n sq_p} {en_b en_b}
}

# Spines
# The input stage's nets climb on the left with a vss shield between them. The other nets
# climb in aisles beside the devices that they join, so the fast nets stay short: sq_p and
# sq_n either side of vss after the lock stage, and the predriver's nets before the drivers.
# A net of one half shares its column with the net at its mirror place in the other half.
set left_spines {{gate_p gate_n} shield {amp_p amp_n}}
set aisles {
    4 {sq_p vss sq_n}
    6 {{dummy div_pre} {pre_p pre_n} vdd}
    8 {{clk_out clk_out_b} en_b {en clk_div}}
}

# Coupling capacitors and bias resistors
# The top plate faces the tank node and the bottom plate the amplifier's gate: the bottom
# plate's parasitic to the substrate then lies behind the 72 fF in series rather than on the
# tank, and it loads only gate_p, whose swing it trims by a few percent.
set capacitor_size 6
set resistor_length 60
set passive_cells {
    p {cap_p gate_p res_p amp_p gate_p}
    n {cap_n gate_n res_n amp_n gate_n}
}

load vco_buf -silent
snap internal
drc off

set spine_left 0.5
set rows_left [expr {$spine_left + [llength $left_spines] * $spine_pitch + 2.5}]

# Place the slots and the aisles after them
set slot_x {}
set x $rows_left
for {set slot 1} {$slot <= 8} {incr slot} {
    lappend slot_x $x
    set x [expr {$x + $slot_width}]
    if {[dict exists $aisles $slot]} {
        set column_x [expr {$x + 0.2}]
        foreach column [dict get $aisles $slot] {
            foreach net $column {lappend spine($net) $column_x}
            set column_x [expr {$column_x + $spine_pitch}]
        }
        set x $column_x
    }
}
set slots_right $x
set spine_x $spine_left
foreach column $left_spines {
    foreach net $column {lappend spine($net) $spine_x}
    set spine_x [expr {$spine_x + $spine_pitch}]
}

set row_y 2.0
set channels {}
set row_right $rows_left
foreach {row_name slots} $rows {
    puts "vco_buf: placing row $row_name"

    # Find the top of the row over both halves
    set row_top $row_y
    if {$row_name eq "passives"} {
        set row_top [expr {$row_y + $capacitor_size + 1.4}]
    }
    foreach slot $slots {
        foreach name $slot {
            if {$name eq "-"} continue
            lassign $device($name) kind w l fingers
            set row_top [expr {max($row_top, [mos_top $kind $w $fingers $row_y])}]
        }
    }

    # Place both halves
    set nets_here {}
    foreach side {p n} {
        set row_pins {}
        set x $rows_left
        if {$row_name eq "passives"} {
            lassign [dict get $passive_cells $side] cap bottom_net res end_a end_b
            set plate($side) [place_capacitor $cap $capacitor_size $capacitor_size $bottom_net $x $row_y]
            set x [expr {$x + $capacitor_size + 4.0}]
            place_resistor $res $resistor_length $end_a $end_b vss $x $row_y
            set x [expr {$x + $resistor_width + 1.5}]
        } else {
            set slot_index [expr {$side eq "p" ? 0 : 1}]
            foreach slot $slots x $slot_x {
                set name [lindex $slot $slot_index]
                if {$name ne "-"} {
                    lassign $device($name) kind w l fingers drain gate source bulk
                    place_mos $name $kind $w $l $fingers $drain $gate $source $bulk $x $row_y
                }
            }
            set x $slots_right
            if {$row_name eq "pmos"} {
                # Fill one well under the whole row
                rect nwell [expr {$rows_left - 0.265}] [expr {$row_y - 0.265}] [expr {$x - 1.0 + 0.1}] [expr {$row_top + 0.1}]
            }
        }
        set row_right [expr {max($row_right, $x)}]
        set pins($side) $row_pins
        foreach pin $row_pins {
            if {[lindex $pin 0] ni $nets_here} {lappend nets_here [lindex $pin 0]}
        }
    }

    # Give each role present in either half one track
    set track_y [expr {$row_top + 1.0}]
    foreach role $track_roles {
        lassign $role p_net n_net
        if {$p_net ni $nets_here && $n_net ni $nets_here} continue
        set track(p,$row_name,$p_net) $track_y
        set track(n,$row_name,$n_net) $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }

    # Run each pin up to its track
    foreach side {p n} {
        foreach pin $pins($side) {
            lassign $pin net pin_x pin_y layer
            set y_track $track($side,$row_name,$net)
            set half [expr {$riser_width / 2.0}]
            if {$layer eq "m3"} {
                rect m3 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
                via_m2_m3 $pin_x $y_track
            } else {
                rect m4 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
                via_m3_m4 $pin_x $y_track
                rect m3 [expr {$pin_x - 0.25}] [expr {$y_track - 0.25}] [expr {$pin_x + 0.25}] [expr {$y_track + 0.25}]
                via_m2_m3 $pin_x $y_track
            }
            lappend track_span($side,$row_name,$net) $pin_x
        }
    }
    lappend channels $row_name
    set row_y [expr {$track_y + 2.0}]
}

# Draw the tracks and spines
# A spine runs on metal 3 between the highest and lowest tracks of its net in either half.
set half [expr {$track_width / 2.0}]
foreach side {p n} {
    foreach row_name $channels {
        foreach key [array names track_span $side,$row_name,*] {
            set net [lindex [split $key ,] 2]
            set y_track $track($side,$row_name,$net)
            set xs $track_span($key)
            if {[info exists spine($net)]} {
                foreach column_x $spine($net) {
                    lappend xs $column_x
                    via_m2_m3 $column_x $y_track
                }
                lappend spine_y($net) [side_y $y_track]
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y_track - $half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y_track + $half}]
        }
    }
}
set side p
foreach net [array names spine_y] {
    set low [tcl::mathfunc::min {*}$spine_y($net)]
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    if {$low == $high} {
        puts "vco_buf: net $net has a spine but only one track"
        exit 1
    }
    foreach column_x $spine($net) {
        rect m3 [expr {$column_x - $riser_width / 2.0}] $low [expr {$column_x + $riser_width / 2.0}] $high
    }
}

# Shield the input spines
# The shield is a vss spine of each half, fed from the vss tracks of that half, that runs the
# whole length of gate's spine.
foreach side {p n} {
    set shield_x [lindex $spine(shield) 0]
    set low $track($side,passives,vss)
    set high [tcl::mathfunc::max $track($side,nmos,gate_[set side]) $track($side,pmos,gate_[set side])]
    rect m3 [expr {$shield_x - $riser_width / 2.0}] $low [expr {$shield_x + $riser_width / 2.0}] $high
    foreach row_name {passives nmos} {
        set y_track $track($side,$row_name,vss)
        via_m2_m3 $shield_x $y_track
        set right [tcl::mathfunc::min {*}$track_span($side,$row_name,vss)]
        rect m2 [expr {$shield_x - 0.25}] [expr {$y_track - $half}] [expr {$right + 0.25}] [expr {$y_track + $half}]
    }
}

# Bring lp and ln in on metal 4 at the left edge, either side of the axis
foreach side {p n} {
    lassign $plate($side) plate_x plate_y
    rect m4 0 [expr {$plate_y - 0.3}] [expr {$plate_x + 0.6}] [expr {$plate_y + 0.3}]
}

# Label the ports
set side p
set port_index 0
foreach net {lp ln clk_div clk_out clk_out_b en vdd vss} {
    incr port_index
    if {$net in {lp ln}} {
        set side [expr {$net eq "lp" ? "p" : "n"}]
        centred_box 0.3 [lindex $plate($side) 1] 0.3 0.3
        set side p
        label $net c metal4
    } else {
        set y_label [expr {[tcl::mathfunc::max {*}$spine_y($net)] - 0.3}]
        if {$net in {clk_out_b clk_div}} {
            set y_label [expr {[tcl::mathfunc::min {*}$spine_y($net)] + 0.3}]
        }
        centred_box [lindex $spine($net) end] $y_label 0.3 0.3
        label $net c metal3
    }
    port make $port_index
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vco_buf: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $layout_dir/vco_buf.gds
puts "vco_buf: wrote $layout_dir/vco_buf.gds"
quit -noprompt
