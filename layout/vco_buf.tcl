# VCO output buffer layout

# The p half is drawn above the axis at y = 0 and the n half is its mirror image below, so
# that lp and ln see the same wiring. Each half is one column of inverters a device wide:
# the NMOS sit at the axis on a shared vss rail, the PMOS face them across one channel of
# metal 2 tracks, and the bias resistor lies outside the PMOS row.

set layout_dir build/layout
file mkdir $layout_dir

# Pitches
set column_pitch 2.05
set level_pitch 0.6
set axis_gap 0.15
set channel_margin 0.45

# Kit MOS cell with its own guard ring, single finger at l = 0.15
# Measured from the generator in this kit, relative to the ring's centre.
set ring_half_width 0.875
set ring_extra {n 1.43 p 1.48}
set near_gap {n 0.87 p 0.92}
set far_gap 0.56
set pad_gap {n 0.16 p 0.205}
set stripe_offset 0.22
set wire_offset 0.565

# Shared drawing helpers: the grid, boxes and the upper vias
source layout/drawing.tcl

# Map a p-half y to the half being drawn
set side p
proc side_y {y} {
    global side
    return [expr {$side eq "p" ? $y : -$y}]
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

# Move the selected cell so that its box in p-half units is x1 y1 x2 y2, mirrored in the n half
proc settle_cell {name x1 y1 x2 y2} {
    global side
    select cell $name
    if {$side eq "n"} {
        upsidedown
        select cell $name
        set y1 [expr {-$y2}]
    }
    move to [grid $x1]i [grid $y1]i
    select clear
}

# Record a pin on the channel: the net's track takes a via at x
proc add_pin {net x layer} {
    global pins side
    lappend pins($side) [list $net $x $layer]
}

# Ring height of a MOS device
proc ring_height {polarity w} {
    global ring_extra
    return [expr {$w + [dict get $ring_extra $polarity]}]
}

# Place one single-finger MOS device against the channel
# The NMOS ring's top meets the channel's lower edge and the PMOS ring's bottom its upper
# edge, so the gate pads of both face the channel. The gate, the drain and a source off the
# rail each climb into the channel on metal 1 and the rail-side ring ties to its rail.
proc place_mos {name kind w drain gate source cx} {
    global ring_half_width near_gap far_gap pad_gap stripe_offset wire_offset
    global channel_low channel_high rail_y side dry_run
    set polarity [string index $kind 0]
    if {$dry_run} {
        add_pin $drain [expr {$cx + $wire_offset}] m1
        add_pin $gate $cx m1
        if {$source ni {vss vdd}} {add_pin $source [expr {$cx - $wire_offset}] m1}
        return
    }
    set height [ring_height $polarity $w]
    if {$polarity eq "n"} {
        set near $channel_low
        set direction -1
    } else {
        set near $channel_high
        set direction 1
    }
    set far [expr {$near + $direction * $height}]

    # Generate the cell with its gate pad towards the channel
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf 1
    dict set params botc 0
    dict set params guard 1
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    set flip [expr {($polarity eq "p") != ($side eq "n")}]
    if {$flip} {
        select cell $name
        upsidedown
    }
    set ring_low [expr {min($near, $far)}]
    set box_low [expr {[side_y $ring_low] - ($side eq "n" ? $height : 0)}]
    select cell $name
    move to [grid [expr {$cx - $ring_half_width - 0.18}]]i [grid [expr {$box_low - 0.18}]]i
    select clear

    # Diffusion and pads, from the channel outward
    set diff_near [expr {$near + $direction * [dict get $near_gap $polarity]}]
    set diff_far [expr {$far - $direction * $far_gap}]
    set pad_y [expr {$diff_near - $direction * ([dict get $pad_gap $polarity] + 0.115)}]
    set stub_y [expr {$diff_near + $direction * 0.3}]
    set source_x [expr {$cx - $stripe_offset}]
    set drain_x [expr {$cx + $stripe_offset}]
    set edge [expr {$direction < 0 ? $channel_low : $channel_high}]
    set other_edge [expr {$direction < 0 ? $channel_high : $channel_low}]

    # Take the drain into the channel
    rect m1 [expr {$drain_x - 0.115}] $diff_near [expr {$cx + $wire_offset + 0.115}] $stub_y
    rect m1 [expr {$cx + $wire_offset - 0.115}] $stub_y [expr {$cx + $wire_offset + 0.115}] $other_edge
    add_pin $drain [expr {$cx + $wire_offset}] m1

    # Take the gate into the channel
    rect m1 [expr {$cx - 0.145}] $pad_y [expr {$cx + 0.145}] $other_edge
    add_pin $gate $cx m1

    # Tie the ring to its rail and the source with it, or take the source into the channel
    set rail [expr {$polarity eq "n" ? 0 : $rail_y}]
    set ring_edge [expr {$far - $direction * 0.085}]
    rect m1 [expr {$cx - 0.6}] $rail [expr {$cx + 0.6}] [expr {$far - $direction * 0.3}]
    via_li_m1 [expr {$cx - 0.4}] $ring_edge
    via_li_m1 [expr {$cx + 0.4}] $ring_edge
    if {$source in {vss vdd}} {
        rect m1 [expr {$source_x - 0.115}] $diff_near [expr {$source_x + 0.115}] $far
    } else {
        rect m1 [expr {$cx - $wire_offset - 0.115}] $diff_near [expr {$source_x + 0.115}] $stub_y
        rect m1 [expr {$cx - $wire_offset - 0.115}] $stub_y [expr {$cx - $wire_offset + 0.115}] $other_edge
        add_pin $source [expr {$cx - $wire_offset}] m1
    }
}

# Place one bias resistor of four series segments lying along the row
# Both ends leave from the left pads, so the resistor's two nets stay beside the amplifier.
# The offsets are measured from the kit's four-segment cell after the quarter turn.
set resistor_width 20.82
set resistor_height 4.5
proc place_resistor {name l x y} {
    global resistor_width resistor_height
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l [expr {$l / 4.0}]
    dict set params nx 4
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    rotate 90
    settle_cell $name $x $y [expr {$x + $resistor_width}] [expr {$y + $resistor_height}]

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
    return [list [expr {$x + 1.26}] [lindex $pad_y 0] [expr {$x + 2.56}] [lindex $pad_y 3] \
        [expr {$x + 0.265}] [expr {$y + 4.235}]]
}

# Place one MIM capacitor at x y
set capacitor_size 6
set capacitor_width 7.86
set capacitor_height 6.4
proc place_capacitor {name x y} {
    global capacitor_size capacitor_width capacitor_height
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $capacitor_size
    dict set params l $capacitor_size
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    settle_cell $name $x $y [expr {$x + $capacitor_width}] [expr {$y + $capacitor_height}]
}

# Columns from the left edge
# Each entry holds the p half's devices and the n half's devices of one column: instance,
# kind, w, then d g s as in the schematic ("-" for an empty half). Wide devices are split
# into parallel single-finger instances, which LVS merges, so that every ring is at most
# 4.0 um high. At l = 0.15 the generator puts the gate contacts of a multi-finger device at
# both ends of its stripes, where they meet the drain.
proc column {halves} {
    global columns
    lappend columns $halves
}
set columns {}
column {{mn_foot_p_1 nfet_01v8 1.05 foot_p en vss} {mp_head_n_1 pfet_01v8 2.1 head_n en_b vdd}} ;# left of the capacitor, so gate_p and amp_p stay short, with the header at its mirror place
column {{mn_foot_p_2 nfet_01v8 1.05 foot_p en vss} {mp_head_n_2 pfet_01v8 2.1 head_n en_b vdd}} ;# parallel with the first unit
column {{mn_foot_p_3 nfet_01v8 1.05 foot_p en vss} {mp_head_n_3 pfet_01v8 2.1 head_n en_b vdd}} ;# parallel with the first unit
column {{mn_foot_p_4 nfet_01v8 1.05 foot_p en vss} {mp_head_n_4 pfet_01v8 2.1 head_n en_b vdd}} ;# parallel with the first unit
column {{mn_en_b nfet_01v8 0.42 en_b en vss mp_en_b pfet_01v8 0.84 en_b en vdd} -} ;# next to the footers that it shares en with, the n half's headers take en_b from it
column capacitor
column {{mn_amp_p nfet_01v8 1.26 amp_p gate_p foot_p mp_amp_p pfet_01v8 2.52 amp_p gate_p vdd}
    {mn_amp_n nfet_01v8 1.26 amp_n gate_n vss mp_amp_n pfet_01v8 2.52 amp_n gate_n head_n}} ;# first after the capacitor, so gate_p is one short track
column {{mn_sq_p nfet_01v8 1.26 sq_p amp_p vss mp_sq_p pfet_01v8 2.52 sq_p amp_p vdd}
    {mn_sq_n nfet_01v8 1.26 sq_n amp_n vss mp_sq_n pfet_01v8 2.52 sq_n amp_n vdd}} ;# next to the amplifier that it squares
column {{mn_lock_n nfet_01v8 0.42 sq_p sq_n vss mp_lock_n pfet_01v8 0.84 sq_p sq_n vdd}
    {mn_lock_p nfet_01v8 0.42 sq_n sq_p vss mp_lock_p pfet_01v8 0.84 sq_n sq_p vdd}} ;# between the squarers and their loads, so each sq net is short
column {{mn_dummy nfet_01v8 0.84 dummy sq_p vss mp_dummy pfet_01v8 1.68 dummy sq_p vdd}
    {mn_div_pre nfet_01v8 0.84 div_pre sq_n vss mp_div_pre pfet_01v8 1.68 div_pre sq_n vdd}} ;# same place in both halves, so sq_p and sq_n carry the same load
column {{mn_pre_p nfet_01v8 1.26 pre_p sq_p vss mp_pre_p pfet_01v8 2.52 pre_p sq_p vdd}
    {mn_pre_n nfet_01v8 1.26 pre_n sq_n vss mp_pre_n pfet_01v8 2.52 pre_n sq_n vdd}} ;# next to the drivers that it feeds
column {{mn_out_p_1 nfet_01v8 1.26 clk_out pre_p vss mp_out_p_1 pfet_01v8 2.52 clk_out pre_p vdd}
    {mn_out_n_1 nfet_01v8 1.26 clk_out_b pre_n vss mp_out_n_1 pfet_01v8 2.52 clk_out_b pre_n vdd}} ;# drivers at the far edge, split in three units that LVS merges
column {{mn_out_p_2 nfet_01v8 1.26 clk_out pre_p vss mp_out_p_2 pfet_01v8 2.52 clk_out pre_p vdd}
    {mn_out_n_2 nfet_01v8 1.26 clk_out_b pre_n vss mp_out_n_2 pfet_01v8 2.52 clk_out_b pre_n vdd}} ;# parallel with the first unit
column {{mn_out_p_3 nfet_01v8 1.26 clk_out pre_p vss mp_out_p_3 pfet_01v8 2.52 clk_out pre_p vdd}
    {mn_out_n_3 nfet_01v8 1.26 clk_out_b pre_n vss mp_out_n_3 pfet_01v8 2.52 clk_out_b pre_n vdd}} ;# parallel with the first unit
column {- {mn_div_1 nfet_01v8 1.05 clk_div div_pre vss mp_div_1 pfet_01v8 2.1 clk_div div_pre vdd}} ;# last, at the farthest place from ln, in two units that LVS merges
column {- {mn_div_2 nfet_01v8 1.05 clk_div div_pre vss mp_div_2 pfet_01v8 2.1 clk_div div_pre vdd}} ;# parallel with the first unit

# Track roles
# Each role names the p half's net and the n half's net, and both take the same level, so the
# halves stay mirror images. The sq net of the other half only reaches the lock stage.
set roles {
    {gate_p gate_n} {amp_p amp_n} {sq_p sq_n} {sq_n sq_p} {pre_p pre_n} {clk_out clk_out_b}
    {foot_p head_n} {en en_b} {en_b -} {- div_pre} {- clk_div}
}

load vco_buf -silent
snap internal
drc off

# Place the columns
set first_x 1.2
set x $first_x
set column_x {}
foreach column $columns {
    if {$column eq "capacitor"} {
        set capacitor_x [expr {$x - 0.75}]
        set x [expr {$capacitor_x + $capacitor_width + 1.3}]
        continue
    }
    lappend column_x [list $x $column]
    set x [expr {$x + $column_pitch}]
}
set last_x [expr {$x - $column_pitch}]

# Size the rows
set nmos_height 0
set pmos_height 0
foreach entry $column_x {
    foreach half [lindex $entry 1] {
        if {$half eq "-"} continue
        foreach {name kind w drain gate source} $half {
            if {[string index $kind 0] eq "n"} {
                set nmos_height [expr {max($nmos_height, [ring_height n $w])}]
            } else {
                set pmos_height [expr {max($pmos_height, [ring_height p $w])}]
            }
        }
    }
}
set channel_low [expr {$axis_gap + $nmos_height}]

# Place or, on a dry run, only list the pins of both halves
proc place_columns {} {
    global column_x side pins
    array unset pins
    foreach entry $column_x {
        lassign $entry cx halves
        foreach side {p n} half $halves {
            if {$half eq "-"} continue
            foreach {name kind w drain gate source} $half {
                place_mos $name $kind $w $drain $gate $source $cx
            }
        }
    }
    set side p
}

# Crossings of the axis on metal 3
# The lock pairs are cross-coupled, so sq_n climbs from the n half to the p half's lock gate
# left of the lock column and sq_p falls to the n half's lock gate right of it. en_b crosses
# left of its inverter to the headers of the n half.
foreach entry $column_x {
    lassign $entry cx halves
    if {[string match *mn_lock_n* $halves]} {set lock_x $cx}
    if {[string match *mn_en_b* $halves]} {set en_b_x $cx}
}
set resistor_x [expr {$capacitor_x + $capacitor_width + 0.5}]
set crossings [list sq_n [expr {$lock_x - 0.95}] sq_p [expr {$lock_x + 1.25}] en_b [expr {$en_b_x - 0.95}]]

# Assign the levels
# A role's span covers its pins in both halves and its crossing. Roles whose spans are apart
# share a level.
set dry_run 1
place_columns
foreach role $roles {
    lassign $role p_net n_net
    set xs {}
    foreach s {p n} net [list $p_net $n_net] {
        foreach pin $pins($s) {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
        }
        if {[dict exists $crossings $net]} {lappend xs [dict get $crossings $net]}
    }
    if {$p_net eq "gate_p"} {lappend xs [expr {$capacitor_x + $capacitor_width - 0.5}] [expr {$resistor_x + 1.26}]}
    if {$p_net eq "amp_p"} {lappend xs [expr {$resistor_x + 2.56}]}
    if {$p_net eq "en"} {lappend xs [expr {$first_x - 0.6}]}
    if {[llength $xs] == 0} continue
    set span($role) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set level_ends {}
foreach role $roles {
    if {![info exists span($role)]} continue
    lassign $span($role) low high
    set level 0
    while {$level < [llength $level_ends] && [lindex $level_ends $level] > $low - 1.0} {incr level}
    if {$level == [llength $level_ends]} {lappend level_ends $high} else {lset level_ends $level $high}
    set role_level($role) $level
}
set levels [llength $level_ends]
puts "vco_buf: $levels track levels"

# Place the devices on the sized channel
set dry_run 0
set channel_high [expr {$channel_low + 2 * $channel_margin + ($levels - 1) * $level_pitch}]
set rail_y [expr {$channel_high + $pmos_height + 0.3}]
place_columns
proc level_y {role} {
    global channel_low channel_margin level_pitch role_level
    return [expr {$channel_low + $channel_margin + $role_level($role) * $level_pitch}]
}

# Rails
# vss runs along the axis under both NMOS rows. Each half has its own vdd rail outside its
# PMOS row, and the two are joined at the right edge.
set right_x [expr {$last_x + 1.6}]
rect m1 0 -0.4 $right_x 0.4
foreach side {p n} {
    rect m1 0 [expr {$rail_y - 0.3}] $right_x [expr {$rail_y + 0.3}]
    rect nwell [expr {$first_x - 1.1}] [expr {$channel_high - 0.2}] [expr {$last_x + 1.1}] [expr {$rail_y + 0.2}]
}
set side p
set strap_x [expr {$right_x - 0.4}]
rect m3 [expr {$strap_x - 0.2}] [expr {-$rail_y}] [expr {$strap_x + 0.2}] $rail_y
foreach side {p n} {
    via_m1_m2 $strap_x $rail_y
    via_m2_m3 $strap_x $rail_y
}

# Coupling capacitors, bias resistors and inputs
# The top plate faces the tank node and the bottom plate the amplifier's gate: the bottom
# plate's parasitic to the substrate then lies behind the 72 fF in series rather than on the
# tank. The bottom plates lie 1.4 um apart (capm.2b), and lp and ln enter on metal 4 at the left
# edge, 1.5 um either side of the axis.
set capacitor_y 0.7
set resistor_y [expr {$rail_y + 1.2}]
foreach side {p n} net {lp ln} gate {gate_p gate_n} amp {amp_p amp_n} {
    place_capacitor cap_$side $capacitor_x $capacitor_y
    set input_y [expr {$capacitor_y + 0.8}]
    rect m4 0 [expr {$input_y - 0.3}] [expr {$capacitor_x + 1.0}] [expr {$input_y + 0.3}]
    set plate_x [expr {$capacitor_x + $capacitor_width - 0.5}]
    via_m2_m3 $plate_x [level_y {gate_p gate_n}]
    add_pin $gate $plate_x m3

    # Take the resistor's ends down to the tracks and its ring to the axis
    lassign [place_resistor res_$side 60 $resistor_x $resistor_y] a_x a_y b_x b_y ring_x ring_y
    foreach end_x [list $a_x $b_x] end_y [list $a_y $b_y] role [list {gate_p gate_n} {amp_p amp_n}] net [list $gate $amp] {
        via_m1_m2 $end_x $end_y
        via_m2_m3 $end_x $end_y
        set track_y [level_y $role]
        rect m3 [expr {$end_x - 0.15}] $track_y [expr {$end_x + 0.15}] $end_y
        via_m2_m3 $end_x $track_y
        add_pin $net $end_x m3
    }
    via_li_m1 $ring_x $ring_y
    via_m1_m2 $ring_x $ring_y
    via_m2_m3 $ring_x $ring_y
    rect m3 [expr {$ring_x - 0.15}] 0 [expr {$ring_x + 0.15}] $ring_y
    via_m2_m3 $ring_x 0
    via_m1_m2 $ring_x 0
}

# Cross the axis
set side p
foreach {net cross_x} $crossings {
    foreach role $roles {
        if {[lindex $role 0] eq $net} {set p_role $role}
        if {[lindex $role 1] eq $net} {set n_role $role}
    }
    set top [level_y $p_role]
    set bottom [expr {-[level_y $n_role]}]
    rect m3 [expr {$cross_x - 0.15}] $bottom [expr {$cross_x + 0.15}] $top
    via_m2_m3 $cross_x $top
    set side n
    via_m2_m3 $cross_x [level_y $n_role]
    set side p
    lappend pins(p) [list $net $cross_x m3]
    lappend pins(n) [list $net $cross_x m3]
}

# Draw the tracks
# A track is as high as the via pads on it, which would otherwise leave notches between them.
foreach side {p n} {
    set index [expr {$side eq "p" ? 0 : 1}]
    foreach role $roles {
        set net [lindex $role $index]
        if {$net eq "-" || ![info exists role_level($role)]} continue
        set track_y [level_y $role]
        set xs {}
        foreach pin $pins($side) {
            lassign $pin pin_net pin_x layer
            if {$pin_net ne $net} continue
            lappend xs $pin_x
            if {$layer eq "m1"} {via_m1_m2 $pin_x $track_y}
        }
        if {$net eq "en"} {lappend xs [expr {$first_x - 0.6}]}
        if {[llength $xs] < 2} continue
        set track_x($side,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y + 0.19}]
    }
}

# Label the ports
set port_index 0
foreach {net port_side layer} {lp p metal4 ln n metal4 clk_div n metal2 clk_out p metal2
                              clk_out_b n metal2 en p metal2 vdd p metal1 vss p metal1} {
    incr port_index
    set side $port_side
    switch $net {
        lp - ln {centred_box 0.3 [expr {$capacitor_y + 0.8}] 0.3 0.3}
        vdd {centred_box 0.5 $rail_y 0.3 0.3}
        vss {centred_box 0.5 0 0.3 0.3}
        en {centred_box [lindex $track_x(p,en) 0] [level_y {en en_b}] 0.2 0.2}
        default {
            foreach role $roles {if {$net in $role} {set label_role $role}}
            centred_box [lindex $track_x($side,$net) 1] [level_y $label_role] 0.2 0.2
        }
    }
    label $net c $layer
    port make $port_index
}
set side p

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vco_buf: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $layout_dir/vco_buf.gds
puts "vco_buf: wrote $layout_dir/vco_buf.gds"
quit -noprompt
