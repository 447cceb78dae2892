# Divide-by-5 prescaler layout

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

set layout_dir build/layout
file mkdir $layout_dir

# Convert microns to Magic's internal grid of 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc centred_box {x y width height} {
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

# Record a pin that a riser takes up to its net's track
proc add_pin {net x y} {
    global row_pins
    lappend row_pins [list $net $x $y]
}

# Place one single-finger MOS device in its own guard ring
# The drain runs on metal 1 down across the ring to a bar below it, the source leaves on a
# metal 2 strap at the middle of its stripe, and the gate on metal 1 over the top contact.
# Returns the next free x and the top of the device.
proc place_mos {name device w l drain gate source bulk x y} {
    global stripe_x0 stripe_y0 finger_extra ring_right_extra pad_gap ring_top_gap riser_pitch
    set polarity [string index $device 0]
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params botc 0
    dict set params guard 1
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params

    set pitch [expr {$l + $finger_extra}]
    set stripe_bottom [expr {$y + $stripe_y0}]
    set stripe_top [expr {$stripe_bottom + $w}]
    set pad_bottom [expr {$stripe_top + [dict get $pad_gap $polarity]}]
    set ring_top [expr {$stripe_top + [dict get $ring_top_gap $polarity]}]
    set ring_right [expr {$x + $stripe_x0 + $pitch + $ring_right_extra}]
    set source_stripe [expr {$x + $stripe_x0}]
    set drain_stripe [expr {$source_stripe + $pitch}]

    set bulk_x $x
    set source_x [expr {$x + $riser_pitch}]
    set drain_x [expr {$x + 2 * $riser_pitch}]
    set gate_x [expr {$x + 3 * $riser_pitch}]

    # Strap the source
    set strap_y [expr {($stripe_bottom + $stripe_top) / 2.0}]
    rect m2 [expr {$source_stripe - 0.2}] [expr {$strap_y - 0.2}] [expr {$source_x + 0.2}] [expr {$strap_y + 0.2}]
    via_m1_m2 $source_stripe $strap_y
    via_m2_m3 $source_x $strap_y
    add_pin $source $source_x $strap_y

    # Bring the drain down to its bar
    set bar_y [expr {$y - 0.35}]
    rect m1 [expr {$drain_stripe - 0.115}] $bar_y [expr {$drain_stripe + 0.115}] [expr {$stripe_bottom + 0.1}]
    rect m1 [expr {$drain_stripe - 0.2}] [expr {$bar_y - 0.2}] [expr {$drain_x + 0.2}] [expr {$bar_y + 0.2}]
    via_m1_m2 $drain_x $bar_y
    via_m2_m3 $drain_x $bar_y
    add_pin $drain $drain_x $bar_y

    # Take the gate contact out to its riser
    set gate_y [expr {$pad_bottom + 0.25}]
    rect m1 [expr {$source_stripe + 0.165}] $pad_bottom [expr {$gate_x + 0.2}] [expr {$pad_bottom + 0.23}]
    via_m1_m2 $gate_x $gate_y
    via_m2_m3 $gate_x $gate_y
    add_pin $gate $gate_x $gate_y

    # Tie the guard ring at its upper left corner
    set corner_y [expr {$ring_top - 0.085}]
    via_li_m1 $bulk_x $corner_y
    via_m1_m2 $bulk_x $corner_y
    via_m2_m3 $bulk_x $corner_y
    add_pin $bulk $bulk_x $corner_y

    return [list [expr {max($ring_right + 1.0, $x + 4 * $riser_pitch)}] [expr {$ring_top + 0.2}]]
}

# Collect the rows, groups and devices from the bottom up
# Each group of PMOS shares one n-well. Devices take the schematic's names without the x.
set rows {}
proc row {name} {
    global rows current_row
    set current_row $name
    dict set rows $name {}
}
proc group {} {
    global rows current_row
    dict set rows $current_row [concat [dict get $rows $current_row] [list {}]]
}
proc device {name kind w l drain gate source bulk} {
    global rows current_row device
    set groups [dict get $rows $current_row]
    lset groups end [concat [lindex $groups end] $name]
    dict set rows $current_row $groups
    set device($name) [list $kind $w $l $drain $gate $source $bulk]
}

# Output gate and the inverter of b
# The output gate sits at the left end, so out reaches the cell's edge in a few um.
row output
group
device mn_out_half nfet_01v8 1.26 0.15 s7 half vss vss       ;# s7 stays within one device pitch
device mn_out_bb nfet_01v8 1.26 0.15 out b_b s7 vss
group
device mp_out_bb pfet_01v8 1.26 0.15 out b_b vdd vdd         ;# beside the NMOS that shares out
device mp_out_half pfet_01v8 1.26 0.15 out half vdd vdd
device mp_inv_b pfet_01v8 1.26 0.15 b_b b vdd vdd
group
device mn_inv_b nfet_01v8 0.63 0.15 b_b b vss vss

# Delay flop on the falling edge
# Each dynamic node's devices sit side by side across one P to N boundary.
row delay
group
device mp_d_n pfet_01v8 1.26 0.15 s1_n b vdd vdd
device mp_rst_n pfet_01v8 1.26 0.15 x_n rst s1_n vdd          ;# last of its group, next to x_n's NMOS
group
device mn_d_n nfet_01v8 0.84 0.15 s4_n b vss vss
device mn_clk1_n nfet_01v8 0.84 0.15 x_n clk s4_n vss
device mn_rst_n nfet_01v8 0.42 0.15 x_n rst vss vss           ;# beside the next group, which x_n drives
group
device mp_x_n pfet_01v8 2.1 0.15 s5_n x_n vdd vdd
device mp_clk2_n pfet_01v8 2.1 0.15 y_n clk s5_n vdd
group
device mn_clk2_n nfet_01v8 0.42 0.15 y_n clk vss vss          ;# between the two PMOS groups on y_n
group
device mp_y_n pfet_01v8 2.1 0.15 s6_n y_n vdd vdd
device mp_clk3_n pfet_01v8 2.1 0.15 half clk s6_n vdd
group
device mn_y_n nfet_01v8 0.84 0.15 half y_n vss vss

# Flop C through the NAND
row flop_c
group
device mp_a_c pfet_01v8 1.26 0.15 s1_c a vdd vdd
device mp_bb_c pfet_01v8 1.26 0.15 s1_c b_b vdd vdd
device mp_rst_c pfet_01v8 1.68 0.15 s2_c rst s1_c vdd
device mp_clk1_c pfet_01v8 1.68 0.15 x_c clk s2_c vdd        ;# last of its group, next to x_c's NMOS
group
device mn_bb_c nfet_01v8 1.26 0.15 s3_c b_b vss vss
device mn_a_c nfet_01v8 1.26 0.15 x_c a s3_c vss
device mn_rst_c nfet_01v8 0.42 0.15 x_c rst vss vss
device mn_x_c nfet_01v8 1.26 0.15 y_c x_c ev_c vss            ;# ends x_c and starts y_c
device mn_clk2_c nfet_01v8 1.26 0.15 ev_c clk vss vss
group
device mp_clk2_c pfet_01v8 0.84 0.15 y_c clk vdd vdd
device mp_y_c pfet_01v8 1.68 0.15 c y_c vdd vdd
group
device mn_y_c nfet_01v8 1.26 0.15 dn_c y_c vss vss            ;# first of its group, next to y_c's PMOS
device mn_clk3_c nfet_01v8 1.26 0.15 c clk dn_c vss

# Flops B and A, drawn alike
foreach flop {b a} input {c b} output {b a} {
    row flop_$flop
    group
    device mp_d_$flop pfet_01v8 1.26 0.15 s1_$flop $input vdd vdd
    device mp_clk1_$flop pfet_01v8 1.26 0.15 x_$flop clk s1_$flop vdd   ;# next to x's NMOS
    group
    device mn_d_$flop nfet_01v8 0.84 0.15 x_$flop $input vss vss
    device mn_x_$flop nfet_01v8 1.26 0.15 y_$flop x_$flop ev_$flop vss  ;# ends x and starts y
    device mn_clk2_$flop nfet_01v8 1.26 0.15 ev_$flop clk vss vss
    device mn_rst_$flop nfet_01v8 0.42 0.15 y_$flop rst vss vss
    group
    device mp_pre_$flop pfet_01v8 1.26 0.15 pr_$flop rst vdd vdd
    device mp_clk2_$flop pfet_01v8 1.26 0.15 y_$flop clk pr_$flop vdd
    device mp_y_$flop pfet_01v8 1.68 0.15 $output y_$flop vdd vdd
    group
    device mn_y_$flop nfet_01v8 1.26 0.15 dn_$flop y_$flop vss vss   ;# first of its group, next to y's PMOS
    device mn_clk3_$flop nfet_01v8 1.26 0.15 $output clk dn_$flop vss
}

# Find the rows of each net
set net_rows [dict create]
dict for {row_name groups} $rows {
    foreach name [concat {*}$groups] {
        foreach net [lrange $device($name) 3 6] {
            if {![dict exists $net_rows $net] || $row_name ni [dict get $net_rows $net]} {
                dict lappend net_rows $net $row_name
            }
        }
    }
}

# Order the tracks of a channel
# The flop's own nodes run next to its devices, so their risers are short and no other
# net's track lies between them and the devices. The clock runs between vss and vdd, which
# shield it from those nodes and from the data nets above.
set shared_nets {vss clk vdd rst a b b_b c half out}
proc net_order {nets} {
    global shared_nets
    set ordered {}
    foreach net [lsort $nets] {
        if {$net ni $shared_nets} {lappend ordered $net}
    }
    foreach net $shared_nets {
        if {$net in $nets} {lappend ordered $net}
    }
    return $ordered
}

# Order the spines from the left edge
# The clock spine sits between vss and vdd. The ports' stubs run left to the cell's edge.
set spine_nets {}
foreach net {vss clk vdd rst a b b_b c half} {
    if {[llength [dict get $net_rows $net]] > 1} {lappend spine_nets $net}
}
set spine_left 1.0
set rows_left [expr {$spine_left + [llength $spine_nets] * $spine_pitch + 1.5}]

load div5 -silent
snap internal
drc off

set row_y 3.0
set channels {}
set row_extents {}
dict for {row_name groups} $rows {
    puts "div5: placing row $row_name"
    set row_pins {}
    set x $rows_left
    set row_top $row_y
    set well_fills {}
    foreach group $groups {
        set group_left $x
        set group_top $row_y
        foreach name $group {
            lassign $device($name) kind w l drain gate source bulk
            lassign [place_mos $name $kind $w $l $drain $gate $source $bulk $x $row_y] x top
            set group_top [expr {max($group_top, $top)}]
        }
        set row_top [expr {max($row_top, $group_top)}]
        if {[string index $kind 0] eq "p"} {
            lappend well_fills [list [expr {$group_left - 0.265}] [expr {$row_y - 0.265}] \
                [expr {$x - 1.0 + 0.1}] [expr {$group_top + 0.1}]]
            # Leave room for the well spacing to the next NMOS ring
            set x [expr {$x + 2.0}]
        }
    }
    set row_right $x

    # Fill the well between devices of one group
    foreach fill $well_fills {
        rect nwell {*}$fill
    }

    # Assign one track a net above the row
    set row_nets {}
    foreach pin $row_pins {
        set net [lindex $pin 0]
        if {$net ni $row_nets} {lappend row_nets $net}
    }
    set row_nets [net_order $row_nets]
    set track_y [expr {$row_top + 1.0}]
    foreach net $row_nets {
        set track($row_name,$net) $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }

    # Run each pin up to its track
    foreach pin $row_pins {
        lassign $pin net pin_x pin_y
        set y_track $track($row_name,$net)
        set half [expr {$riser_width / 2.0}]
        rect m3 [expr {$pin_x - $half}] $pin_y [expr {$pin_x + $half}] $y_track
        via_m2_m3 $pin_x $y_track
        lappend track_span($row_name,$net) $pin_x
    }
    lappend channels $row_name $row_nets
    lappend row_extents $row_name [list $row_y $row_top $track_y $row_right]
    set row_y [expr {$track_y + 2.0}]
}

# Draw the tracks, with a spine on the left for each net that spans rows
set spine_x [expr {$spine_left + 0.5}]
foreach net [concat $spine_nets [lsort [dict keys $net_rows]]] {
    if {[info exists drawn($net)]} continue
    set drawn($net) 1
    set track_list {}
    foreach {row_name row_nets} $channels {
        if {$net in $row_nets} {lappend track_list $row_name}
    }
    set half [expr {$track_width / 2.0}]
    if {[llength $track_list] > 1} {
        set low 1e9
        set high -1e9
        foreach row_name $track_list {
            set y_track $track($row_name,$net)
            set low [expr {min($low, $y_track)}]
            set high [expr {max($high, $y_track)}]
            rect m2 [expr {$spine_x - 0.25}] [expr {$y_track - $half}] \
                [expr {[tcl::mathfunc::max {*}$track_span($row_name,$net)] + 0.25}] [expr {$y_track + $half}]
            via_m2_m3 $spine_x $y_track
        }
        rect m3 [expr {$spine_x - $riser_width / 2.0}] $low [expr {$spine_x + $riser_width / 2.0}] $high
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
    } else {
        set row_name [lindex $track_list 0]
        set y_track $track($row_name,$net)
        rect m2 [expr {[tcl::mathfunc::min {*}$track_span($row_name,$net)] - 0.25}] [expr {$y_track - $half}] \
            [expr {[tcl::mathfunc::max {*}$track_span($row_name,$net)] + 0.25}] [expr {$y_track + $half}]
    }
}

# Label the ports at the left edge
# The clock enters on flop B's track, which lies midway between the tracks of flops A and C,
# so the spine gives those two the same length. out and vdd leave from the output row, vss
# and rst from the delay row at the bottom of their spines.
set port_rows {clk flop_b rst delay out output vdd output vss output}
set port_index 0
foreach {net row_name} $port_rows {
    incr port_index
    set y_track $track($row_name,$net)
    set half [expr {$track_width / 2.0}]
    rect m2 0 [expr {$y_track - $half}] [expr {[info exists spine($net)] ? $spine($net) : [tcl::mathfunc::min {*}$track_span($row_name,$net)]}] [expr {$y_track + $half}]
    set_box 0 [expr {$y_track - $half}] 0.4 [expr {$y_track + $half}]
    label $net w metal2
    port make $port_index
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "div5: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $layout_dir/div5.gds
puts "div5: wrote $layout_dir/div5.gds"
quit -noprompt
