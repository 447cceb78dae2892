# VCO core layout

# Wiring pitches
set track_width 0.4
set track_gap 0.5
set wide_track_width 1.0
set riser_width 0.4
set riser_pitch 1.0
set spine_pitch 1.2
set spine_width 0.4

# Tank wiring
# lp and ln take their own metal 4 tracks above each row and meet metal 5 straps that run up to
# the coil's pins at the top edge, mirrored about the axis at x = 0.
set tank_nets {lp ln}
set tank_track_width 3.0
set tank_track_gap 1.0
set tank_riser_width 3.0
set strap_width 10.0
set strap_inner 6.0

# Offsets inside the kit's MOS cells with their own guard ring and gate contacts on top only.
# Measured from the generators in this kit, relative to the point where the cell is placed.
set stripe_x0 0.57
set stripe_y0 0.475
set finger_extra 0.29
set min_pitch 0.48
set ring_right_extra 0.655
set pad_gap {p 0.205 n 0.16}
set ring_top_gap {p 0.92 n 0.87}

# Below this gate length the generator alternates the gate contacts of a multi-finger device
# between top and bottom, which moves the stripes up and needs a second gate bar
set interleave_below 0.26
set interleaved_stripe_y0 {p 0.83 n 0.785}
set bottom_pad_y 0.51

# Offsets inside the kit's 0.35 um poly resistor after a quarter turn, measured the same way
set resistor_extra 5.82
set resistor_pad_y 1.005
set resistor_pad_x 1.9125
set resistor_ring_y 1.745
set resistor_top 2.01

set layout_dir build/layout
file mkdir $layout_dir

# Shared drawing helpers: the grid, boxes and the upper vias
source layout/drawing.tcl

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Round the corner and keep the size exact, so that a cut is never one grid step short
proc centred_box {x y width height} {
    set x1 [grid [expr {$x - $width / 2.0}]]
    set y1 [grid [expr {$y - $height / 2.0}]]
    box values $x1 $y1 [expr {$x1 + [grid $width]}] [expr {$y1 + [grid $height]}]
}

proc via_li_m1 {x y} {
    centred_box $x $y 0.17 0.17
    sky130::mcon_draw
}

# Fill an area with metal 3 to metal 4 cuts, inside metal of both layers
proc via_area_m3_m4 {x y width height} {
    centred_box $x $y [expr {$width + 0.2}] [expr {$height + 0.2}]
    paint m3
    paint m4
    centred_box $x $y $width $height
    sky130::via3_draw
}

# Fill an area with metal 4 to metal 5 cuts, inside metal of both layers
proc via_area_m4_m5 {x y width height} {
    centred_box $x $y [expr {$width + 0.8}] [expr {$height + 0.8}]
    paint m4
    paint m5
    centred_box $x $y $width $height
    sky130::via4_draw
}

# Record a pin that a riser takes up to its net's track
proc add_pin {net x y layer {width 0.4}} {
    global row_pins
    lappend row_pins [list $net $x $y $layer $width]
}

# Width that each kind of element takes in a row, its trailing gap included
proc interleaved {l fingers} {
    global interleave_below
    return [expr {$fingers > 1 && $l < $interleave_below}]
}

proc finger_pitch {l} {
    global finger_extra min_pitch
    return [expr {max($l + $finger_extra, $min_pitch)}]
}

proc mos_width {l fingers} {
    global stripe_x0 ring_right_extra riser_pitch
    set ring_right [expr {$stripe_x0 + $fingers * [finger_pitch $l] + $ring_right_extra}]
    return [expr {max($ring_right + 1.0, 4 * $riser_pitch)}]
}

proc resistor_width {l} {
    global resistor_extra
    return [expr {$l + $resistor_extra + 1.5}]
}

proc capacitor_width {w} {
    return [expr {$w + 4.0}]
}

# Place one MOS device with its straps and stacks
# Even stripes are the source, odd stripes the drain. The source strap runs on metal 2 near the
# top of the stripes and the gate bar on metal 1 over the top contacts. The drain bar runs on
# metal 1 below the guard ring, or, where the generator puts every other gate contact at the
# bottom, on a metal 2 strap near the bottom of the stripes with a second gate bar below them.
# Returns the next free x and the top of the device.
proc place_mos {name device w l fingers drain gate source bulk x y} {
    global stripe_x0 stripe_y0 finger_extra ring_right_extra pad_gap ring_top_gap riser_pitch
    global interleaved_stripe_y0 bottom_pad_y
    set polarity [string index $device 0]
    set finger_w [expr {double($w) / $fingers}]
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $fingers
    dict set params botc 0
    dict set params guard 1
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params

    set split_gate [interleaved $l $fingers]
    set pitch [finger_pitch $l]
    set stripe_bottom [expr {$y + ($split_gate ? [dict get $interleaved_stripe_y0 $polarity] : $stripe_y0)}]
    set stripe_top [expr {$stripe_bottom + $finger_w}]
    set pad_bottom [expr {$stripe_top + [dict get $pad_gap $polarity]}]
    set ring_top [expr {$stripe_top + [dict get $ring_top_gap $polarity]}]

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

    set first_drain [expr {$x + $stripe_x0 + $pitch}]
    set last_drain [expr {$x + $stripe_x0 + (2 * (($fingers - 1) / 2) + 1) * $pitch}]
    if {$split_gate} {
        # Strap the drains low on the stripes
        set bar_y [expr {$stripe_bottom + 0.45}]
        rect m2 [expr {min($first_drain, $drain_x) - 0.2}] [expr {$bar_y - 0.25}] \
            [expr {max($last_drain, $drain_x) + 0.2}] [expr {$bar_y + 0.25}]
        for {set i 1} {$i <= $fingers} {incr i 2} {
            via_m1_m2 [expr {$x + $stripe_x0 + $i * $pitch}] $bar_y
        }
        via_m2_m3 $drain_x $bar_y

        # Join the bottom gate contacts
        set low_gate_y [expr {$y + $bottom_pad_y}]
        rect m1 [expr {$x + $stripe_x0 + 0.165}] [expr {$low_gate_y - 0.115}] \
            [expr {max($x + $stripe_x0 + $fingers * $pitch - 0.165, $gate_x + 0.2)}] [expr {$low_gate_y + 0.115}]
        via_m1_m2 $gate_x $low_gate_y
        via_m2_m3 $gate_x $low_gate_y
        add_pin $gate $gate_x $low_gate_y m3
    } else {
        # Bring the drains down to their bar
        set bar_y [expr {$y - 0.35}]
        for {set i 1} {$i <= $fingers} {incr i 2} {
            set stripe_x [expr {$x + $stripe_x0 + $i * $pitch}]
            rect m1 [expr {$stripe_x - 0.115}] $bar_y [expr {$stripe_x + 0.115}] [expr {$stripe_bottom + 0.1}]
        }
        rect m1 [expr {min($first_drain, $drain_x) - 0.2}] [expr {$bar_y - 0.2}] \
            [expr {max($last_drain, $drain_x) + 0.2}] [expr {$bar_y + 0.2}]
        via_m1_m2 $drain_x $bar_y
        via_m2_m3 $drain_x $bar_y
    }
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

    return [list [expr {$x + [mos_width $l $fingers]}] [expr {$ring_top + 0.2}]]
}

# Place one 0.35 um poly resistor lying along the row
proc place_resistor {name l end_a end_b bulk x y} {
    global resistor_pad_y resistor_pad_x resistor_ring_y resistor_top
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    rotate 90
    select cell $name
    move to [grid $x]i [grid $y]i
    select cell $name
    set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
    select clear

    # Take each end up from its contact pad
    set pad_y [expr {$y + $resistor_pad_y}]
    set a_x [expr {$x + $resistor_pad_x}]
    set b_x [expr {$x + $width - $resistor_pad_x}]
    via_m1_m2 $a_x $pad_y
    via_m2_m3 $a_x $pad_y
    add_pin $end_a $a_x $pad_y m3
    via_m1_m2 $b_x $pad_y
    via_m2_m3 $b_x $pad_y
    add_pin $end_b $b_x $pad_y m3

    # Tie the guard ring at its upper left corner
    set corner_x [expr {$x + 0.265}]
    set corner_y [expr {$y + $resistor_ring_y}]
    via_li_m1 $corner_x $corner_y
    via_m1_m2 $corner_x $corner_y
    via_m2_m3 $corner_x $corner_y
    add_pin $bulk $corner_x $corner_y m3

    return [list [expr {$x + [resistor_width $l]}] [expr {$y + $resistor_top + 0.5}]]
}

# Place one MIM capacitor
# Both plates leave on metal 4, because metal 3 is the bottom plate itself. A plate on the tank
# leaves on a wide riser. A capacitor right of the axis is flipped, so that it mirrors its
# partner and its bottom plate's strip faces the axis as the partner's does.
proc place_capacitor {name w l top bottom x y} {
    global tank_nets tank_riser_width
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    set flip [expr {$x > 0}]
    if {$flip} {
        select cell $name
        sideways
        select cell $name
        move to [grid $x]i [grid $y]i
        select clear
    }

    # Take the top plate and the bottom plate's metal 4 strip
    set body [expr {$w + 1.86}]
    if {$flip} {
        set top_x [expr {$x + $body - $w / 2.0 - 0.2}]
        set bottom_x [expr {$x + $body - $w - 1.6}]
    } else {
        set top_x [expr {$x + $w / 2.0 + 0.2}]
        set bottom_x [expr {$x + $w + 1.6}]
    }
    set plate_y [expr {$y + $l / 2.0 + 0.2}]
    set top_width [expr {$top in $tank_nets ? $tank_riser_width : 0.4}]
    set bottom_width [expr {$bottom in $tank_nets ? 0.8 : 0.4}]
    add_pin $top $top_x $plate_y m4 $top_width
    add_pin $bottom $bottom_x $plate_y m4 $bottom_width

    # Keep the tracks above over 1.34 um from the bottom plate, as the MIM spacing rules ask
    return [list [expr {$x + [capacitor_width $w]}] [expr {$y + $l + 1.4}]]
}

# Devices
# Each entry: instance, kind, w, l, fingers, then d g s b as in the schematic. A schematic device
# drawn in units is listed once a unit, with the schematic's name and a unit suffix.
set devices {
    mp_diode       pfet_01v8      0.95  0.25  1   ib       ib       vdd   vdd
    mp_tail_l      pfet_01v8      100   0.25  10  top      ib       vdd   vdd
    mp_tail_r      pfet_01v8      100   0.25  10  top      ib       vdd   vdd
    mp_off         pfet_01v8      1     0.15  1   ib       en       vdd   vdd
    mn_inv0        nfet_01v8      1     0.15  1   bb0      b0       vss   vss
    mp_inv0        pfet_01v8      2     0.15  1   bb0      b0       vdd   vdd
    mn_inv1        nfet_01v8      1     0.15  1   bb1      b1       vss   vss
    mp_inv1        pfet_01v8      2     0.15  1   bb1      b1       vdd   vdd
    mn_inv2        nfet_01v8      1     0.15  1   bb2      b2       vss   vss
    mp_inv2        pfet_01v8      2     0.15  1   bb2      b2       vdd   vdd
    mn_bank0       nfet_01v8      120   0.15  24  bank0_p  bb0      bank0_n  vss
    mn_bank1       nfet_01v8      240   0.15  48  bank1_p  bb1      bank1_n  vss
    mn_bank2       nfet_01v8      480   0.15  96  bank2_p  bb2      bank2_n  vss
}
foreach {name kind w l fingers drain gate source bulk} $devices {
    set device($name) [list $kind $w $l $fingers $drain $gate $source $bulk]
}

# Cross-coupled pairs in four units a device
# The p unit drives lp from ln, the n unit the reverse. The order P N N P, N P P N is common
# centroid for both devices, and it maps onto itself when the axis swaps lp and ln.
set pair_units {p n n p n p p n}
set pair_rows {}
foreach {polarity kind w l rail} {n nfet_01v8_lvt 25 0.15 vss p pfet_01v8_lvt 50 0.35 top} {
    set group [list m${polarity}_pair_dummy_l]
    set device(m${polarity}_pair_dummy_l) [list $kind [expr {$w * 2 / 5.0}] $l 2 $rail $rail $rail $rail]
    set device(m${polarity}_pair_dummy_r) [list $kind [expr {$w * 2 / 5.0}] $l 2 $rail $rail $rail $rail]
    set count(p) 0
    set count(n) 0
    set index 0
    foreach side $pair_units {
        set name m${polarity}_pair_${side}_u$count($side)
        incr count($side)
        if {$side eq "p"} {
            set device($name) [list $kind $w $l 5 lp ln $rail $rail]
        } else {
            set device($name) [list $kind $w $l 5 ln lp $rail $rail]
        }
        lappend group $name
        incr index
        if {$index == 4} {lappend group |}
    }
    lappend group m${polarity}_pair_dummy_r
    lappend pair_rows $group
}

# Varactors, three a group and side, mirrored about the axis
set varactor_group {}
foreach side {p n} {
    set groups [expr {$side eq "p" ? {lo mid hi} : {hi mid lo}}]
    foreach group $groups {
        for {set i 0} {$i < 3} {incr i} {
            set name mp_var_${group}_${side}$i
            set device($name) [list pfet_01v8 68 0.5 4 vss var_${group}_$side vss vtune]
            lappend varactor_group $name
        }
    }
    if {$side eq "p"} {lappend varactor_group |}
}

# Passives: resistors are l, end a, end b, bulk; capacitors w, l, top, bottom
set bias_net(lo) vrep_lo
set bias_net(mid) vrep
set bias_net(hi) vrep_hi
foreach group {lo mid hi} {
    set passive(res_gate_${group}_p) [list 10.5 var_${group}_p $bias_net($group) vss]
    set passive(res_gate_${group}_n) [list 10.5 $bias_net($group) var_${group}_n vss]
    for {set i 0} {$i < 4} {incr i} {
        set passive(cap_couple_${group}_p$i) [list 22.5 22.5 lp var_${group}_p]
        set passive(cap_couple_${group}_n$i) [list 22.5 22.5 ln var_${group}_n]
    }
}
set passive(cap_fixed_p) {25 12.5 lp ln}
set passive(cap_fixed_n) {25 12.5 ln lp}
foreach {bit w l} {0 15 22 1 21.2 11 2 30 5.5} {
    set passive(cap_bank${bit}_p) [list $w $w lp bank${bit}_p]
    set passive(cap_bank${bit}_n) [list $w $w ln bank${bit}_n]
    set passive(res_bank${bit}_p) [list $l bank${bit}_p b$bit vss]
    set passive(res_bank${bit}_n) [list $l b$bit bank${bit}_n vss]
}

# Rows from the bottom up
# A row is a list of groups. A MOS group's devices abut, and a PMOS group gets its own well
# fill. The mark | puts the axis in the gap before it, and a group named centre:NAME puts the
# axis through the middle of that device. Each bank switch sits on the axis between its
# capacitors, with its bit's inverter at the left end.
set rows [list \
    nmos_pair [list [lindex $pair_rows 0]] \
    bank0 {{mn_inv0} {mp_inv0} resistor:res_bank0_p capacitor:cap_bank0_p centre:mn_bank0 capacitor:cap_bank0_n resistor:res_bank0_n} \
    bank1 {{mn_inv1} {mp_inv1} resistor:res_bank1_p capacitor:cap_bank1_p centre:mn_bank1 capacitor:cap_bank1_n resistor:res_bank1_n} \
    bank2 {{mn_inv2} {mp_inv2} resistor:res_bank2_p capacitor:cap_bank2_p centre:mn_bank2 capacitor:cap_bank2_n resistor:res_bank2_n} \
    tail {{mp_diode mp_tail_l | mp_tail_r mp_off}} \
    pmos_pair [list [lindex $pair_rows 1]] \
    varactors [list $varactor_group] \
    gate_resistors {resistor:res_gate_lo_p resistor:res_gate_mid_p resistor:res_gate_hi_p | resistor:res_gate_hi_n resistor:res_gate_mid_n resistor:res_gate_lo_n} \
    fixed {capacitor:cap_fixed_p | capacitor:cap_fixed_n} \
]
foreach group {lo mid hi} {
    set entries {}
    foreach side {p n} {
        for {set i 0} {$i < 4} {incr i} {
            lappend entries capacitor:cap_couple_${group}_$side$i
        }
        if {$side eq "p"} {lappend entries |}
    }
    lappend rows couple_$group $entries
}

# Width of one group and where the axis falls in it
proc entry_width {entry} {
    global device passive
    if {[string match resistor:* $entry]} {
        return [resistor_width [lindex $passive([lindex [split $entry :] 1]) 0]]
    }
    if {[string match capacitor:* $entry]} {
        return [capacitor_width [lindex $passive([lindex [split $entry :] 1]) 0]]
    }
    lassign $device([lindex [split $entry :] end]) kind w l fingers
    return [mos_width $l $fingers]
}

proc is_pmos {name} {
    global device
    return [expr {[info exists device($name)] && [string index [lindex $device($name) 0] 0] eq "p"}]
}

# Find the row's offset of the axis from its left end
# The axis falls in the middle of the gap that the element before the mark leaves after itself.
proc entry_gap {entry} {
    if {[string match resistor:* $entry]} {return 1.5}
    if {[string match capacitor:* $entry]} {return 2.14}
    return 1.0
}

proc axis_offset {groups} {
    set x 0.0
    set axis ""
    set gap 1.0
    foreach group $groups {
        if {[string match centre:* $group]} {
            set width [entry_width $group]
            set axis [expr {$x + ($width - 1.0) / 2.0}]
            set x [expr {$x + $width}]
            continue
        }
        if {[string match *:* $group]} {
            set x [expr {$x + [entry_width $group]}]
            set gap [entry_gap $group]
            continue
        }
        if {$group eq "|"} {
            set axis [expr {$x - $gap / 2.0}]
            continue
        }
        set pmos [is_pmos [lindex $group 0]]
        if {$pmos} {set x [expr {$x + 2.0}]}
        foreach name $group {
            if {$name eq "|"} {set axis [expr {$x - 0.5}]; continue}
            set x [expr {$x + [entry_width $name]}]
        }
        if {$pmos} {set x [expr {$x + 2.0}]}
        set gap 1.0
    }
    if {$axis eq ""} {error "vco: row without an axis: $groups"}
    return $axis
}

# Nets that each row holds
proc entry_nets {entry} {
    global device passive
    if {[string match *:* $entry] && ![string match centre:* $entry]} {
        return [lrange $passive([lindex [split $entry :] 1]) end-2 end]
    }
    return [lrange $device([lindex [split $entry :] end]) 4 7]
}

# Order the tracks of a row
# Side nets sit at their own edge, the rails and the tail node near the devices.
set side_nets {var_lo_p var_mid_p var_hi_p var_lo_n var_mid_n var_hi_n}
set wide_nets {vdd vss top}
proc net_order {nets} {
    global side_nets wide_nets tank_nets
    set ordered {}
    foreach net [concat $wide_nets [lsort $nets]] {
        if {$net in $nets && $net ni $ordered && $net ni $tank_nets} {lappend ordered $net}
    }
    return $ordered
}

proc track_width {net} {
    global wide_nets track_width wide_track_width
    return [expr {$net in $wide_nets ? $wide_track_width : $track_width}]
}

# Side of the cell where each net's spine runs
# The p side's gate nets run on the left, the n side's on the right, and the rails and the tail
# node on both, so that the halves stay mirror images.
proc spine_sides {net} {
    if {[string match var_*_p $net]} {return left}
    if {[string match var_*_n $net]} {return right}
    return {left right}
}

load vco -silent
snap internal
drc off

set row_y 3.0
set channels {}
set row_extents {}
set cell_left 0.0
set cell_right 0.0
foreach {row_name groups} $rows {
    puts "vco: placing row $row_name"
    set row_pins {}
    # Start on the 10 nm grid, so that every offset inside the row stays on Magic's grid
    set x [expr {round(-[axis_offset $groups] * 100) / 100.0}]
    set row_left $x
    set row_top $row_y
    set well_fills {}
    foreach group $groups {
        if {$group eq "|"} continue
        if {[string match *:* $group] && ![string match centre:* $group]} {
            lassign [split $group :] kind name
            if {$kind eq "resistor"} {
                lassign $passive($name) l end_a end_b bulk
                lassign [place_resistor $name $l $end_a $end_b $bulk $x $row_y] x top
            } else {
                lassign $passive($name) w l top_net bottom_net
                lassign [place_capacitor $name $w $l $top_net $bottom_net $x $row_y] x top
            }
            set row_top [expr {max($row_top, $top)}]
            continue
        }
        set group_left $x
        set group_top $row_y
        set pmos [is_pmos [lindex [split [lindex $group 0] :] end]]
        if {$pmos} {
            set x [expr {$x + 2.0}]
            set group_left $x
        }
        foreach name $group {
            if {$name eq "|"} continue
            set name [lindex [split $name :] end]
            lassign $device($name) kind w l fingers drain gate source bulk
            lassign [place_mos $name $kind $w $l $fingers $drain $gate $source $bulk $x $row_y] x top
            set group_top [expr {max($group_top, $top)}]
        }
        set row_top [expr {max($row_top, $group_top)}]
        if {$pmos} {
            lappend well_fills [list [expr {$group_left - 0.265}] [expr {$row_y - 0.265}] \
                [expr {$x - 1.0 + 0.1}] [expr {$group_top + 0.1}]]
            # Leave room for the well spacing after the group
            set x [expr {$x + 2.0}]
        }
    }
    set row_right $x
    set cell_left [expr {min($cell_left, $row_left)}]
    set cell_right [expr {max($cell_right, $row_right)}]

    # Fill the wells between devices of one group
    foreach fill $well_fills {
        rect nwell {*}$fill
    }

    # Assign one metal 2 track a net above the row
    set row_nets {}
    foreach pin $row_pins {
        set net [lindex $pin 0]
        if {[lsearch $row_nets $net] < 0} {lappend row_nets $net}
    }
    set track_y [expr {$row_top + 1.0}]
    foreach net [net_order $row_nets] {
        set half [expr {[track_width $net] / 2.0}]
        set track_y [expr {$track_y + $half}]
        set track($row_name,$net) $track_y
        set track_y [expr {$track_y + $half + $track_gap}]
    }

    # Put the tank nets on metal 4 tracks above the rest
    # A row whose lp pins all lie left of the axis and ln pins right of it takes both on one
    # line, split at the axis; any other row stacks ln above lp.
    set split 1
    foreach pin $row_pins {
        lassign $pin net pin_x
        if {($net eq "lp" && $pin_x > 0) || ($net eq "ln" && $pin_x < 0)} {set split 0}
    }
    set tank_y [expr {$track_y + 1.0 + $tank_track_width / 2.0}]
    set row_tank_nets {}
    foreach net $tank_nets {
        if {[lsearch $row_nets $net] < 0} continue
        lappend row_tank_nets $net
        set track($row_name,$net) $tank_y
        if {!$split} {set tank_y [expr {$tank_y + $tank_track_width + $tank_track_gap}]}
    }
    if {[llength $row_tank_nets] > 0} {
        set track_y [expr {$tank_y + $tank_track_width / 2.0 + 0.5}]
        if {!$split} {set track_y [expr {$track_y - $tank_track_width - $tank_track_gap}]}
    }

    # Run each pin up to its track
    foreach pin $row_pins {
        lassign $pin net pin_x pin_y layer width
        set y_track $track($row_name,$net)
        set half [expr {$width / 2.0}]
        if {$net in $tank_nets} {
            set lower [expr {[llength $row_tank_nets] == 1 || $split || $net eq "lp"}]
            if {$layer eq "m4" && $lower} {
                rect m4 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
            } elseif {$layer eq "m4"} {
                # Drop under the lower tank track on metal 3, clear of the bottom plate below
                set jog_y [expr {$row_top + 0.8}]
                rect m4 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $jog_y
                set cut [expr {max($width - 0.2, 0.32)}]
                via_area_m3_m4 $pin_x $jog_y $cut 0.6
                rect m3 [expr {$pin_x - $half}] $jog_y [expr {$pin_x + $half}] $y_track
                via_area_m3_m4 $pin_x $y_track $cut [expr {$tank_track_width - 0.6}]
            } else {
                rect m3 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
                via_m3_m4 $pin_x $y_track
            }
        } elseif {$layer eq "m3"} {
            rect m3 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
            via_m2_m3 $pin_x $y_track
        } else {
            rect m4 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
            via_m3_m4 $pin_x $y_track
            rect m3 [expr {$pin_x - 0.25}] [expr {$y_track - 0.25}] [expr {$pin_x + 0.25}] [expr {$y_track + 0.25}]
            via_m2_m3 $pin_x $y_track
        }
        lappend track_span($row_name,$net) $pin_x
    }
    foreach net $row_tank_nets {
        puts [format "vco: row %s takes %s at y = %.2f um" $row_name $net $track($row_name,$net)]
    }
    lappend channels $row_name $row_nets
    lappend row_extents $row_name [list $row_y $row_top $track_y $row_left $row_right $split]
    set row_y [expr {$track_y + 2.5}]
}

# Spines at both edges for the nets that span rows
set net_rows [dict create]
foreach {row_name row_nets} $channels {
    foreach net $row_nets {
        if {$net ni $tank_nets} {dict lappend net_rows $net $row_name}
    }
}
set spine_nets {}
foreach net [net_order [dict keys $net_rows]] {
    if {[llength [dict get $net_rows $net]] > 1} {lappend spine_nets $net}
}
set spine_x(left) [expr {$cell_left - 1.5}]
set spine_x(right) [expr {$cell_right + 0.5}]
foreach net $spine_nets {
    foreach side [spine_sides $net] {
        set spine($net,$side) $spine_x($side)
        set step [expr {$side eq "left" ? -$spine_pitch : $spine_pitch}]
        set spine_x($side) [expr {$spine_x($side) + $step}]
    }
}

# Draw the metal 2 tracks and the spines
foreach net [dict keys $net_rows] {
    set row_list [dict get $net_rows $net]
    set width [track_width $net]
    set half [expr {$width / 2.0}]
    set low 1e9
    set high -1e9
    foreach row_name $row_list {
        set y_track $track($row_name,$net)
        set span $track_span($row_name,$net)
        set left [expr {[tcl::mathfunc::min {*}$span] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$span] + 0.25}]
        if {$net in $spine_nets} {
            foreach side [spine_sides $net] {
                set x_spine $spine($net,$side)
                set left [expr {min($left, $x_spine - 0.25)}]
                set right [expr {max($right, $x_spine + 0.25)}]
                via_m2_m3 $x_spine $y_track
            }
        }
        rect m2 $left [expr {$y_track - $half}] $right [expr {$y_track + $half}]
        set low [expr {min($low, $y_track)}]
        set high [expr {max($high, $y_track)}]
    }
    if {$net in $spine_nets} {
        foreach side [spine_sides $net] {
            set x_spine $spine($net,$side)
            rect m3 [expr {$x_spine - $spine_width / 2.0}] $low [expr {$x_spine + $spine_width / 2.0}] $high
        }
    }
}

# Tank straps on metal 5
# Each strap meets its net's metal 4 track in every row with a cut array and runs up to the pin.
set strap_x(lp) [expr {-$strap_inner - $strap_width / 2.0}]
set strap_x(ln) [expr {$strap_inner + $strap_width / 2.0}]
set cell_top [expr {$row_y + 2.0}]
set strap_bottom 1e9
foreach {row_name row_nets} $channels {
    lassign [dict get $row_extents $row_name] base row_top channel_top row_left row_right split
    foreach net $tank_nets {
        if {$net ni $row_nets} continue
        set y_track $track($row_name,$net)
        set span $track_span($row_name,$net)
        set half [expr {$tank_track_width / 2.0}]
        set strap_left [expr {$strap_x($net) - $strap_width / 2.0}]
        set strap_right [expr {$strap_x($net) + $strap_width / 2.0}]
        set left [expr {min([tcl::mathfunc::min {*}$span] - $half, $strap_left)}]
        set right [expr {max([tcl::mathfunc::max {*}$span] + $half, $strap_right)}]
        rect m4 $left [expr {$y_track - $half}] $right [expr {$y_track + $half}]
        via_area_m4_m5 $strap_x($net) $y_track [expr {$strap_width - 1.0}] [expr {$tank_track_width - 1.0}]
        set strap_bottom [expr {min($strap_bottom, $y_track - $half)}]
    }
}
foreach net $tank_nets {
    rect m5 [expr {$strap_x($net) - $strap_width / 2.0}] $strap_bottom \
        [expr {$strap_x($net) + $strap_width / 2.0}] $cell_top
}

# Label the ports
# lp and ln are labelled at the tops of their straps, where the coil's wires land, and every
# other port on its first track.
set port_index 0
foreach net {vtune vrep_lo vrep vrep_hi b0 b1 b2 en ib lp ln vdd vss} {
    incr port_index
    if {$net in $tank_nets} {
        centred_box $strap_x($net) [expr {$cell_top - 1.0}] 2.0 1.0
        label $net c metal5
        port make $port_index
        continue
    }
    foreach {row_name row_nets} $channels {
        if {[lsearch $row_nets $net] >= 0} {
            set y_track $track($row_name,$net)
            set x_label [tcl::mathfunc::min {*}$track_span($row_name,$net)]
            if {[info exists spine($net,left)]} {set x_label [expr {$spine($net,left) + 0.6}]}
            centred_box $x_label $y_track 0.3 0.3
            label $net c metal2
            port make $port_index
            break
        }
    }
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vco: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
puts [format "vco: lp and ln straps %.2f um long, %.2f um wide" [expr {$cell_top - $strap_bottom}] $strap_width]
gds write $layout_dir/vco.gds
puts "vco: wrote $layout_dir/vco.gds"
quit -noprompt
