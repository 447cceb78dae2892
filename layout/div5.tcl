# Divide-by-5 prescaler layout

# Strip geometry from the kit's rules (sky130A.tcl ruleset)
set gate_pitch 0.44
set gate_length 0.15
set end_extension 0.29
set contact_size 0.17
set diff_surround 0.06
set poly_endcap 0.13
set overhang 0.25
set step_extra 0.06
set strip_gap 0.3
set well_gap 0.6
set well_surround 0.2
set tap_size 0.41
# Gate contacts of neighbouring gates alternate between two heights, because their poly pads
# are closer than the poly spacing at the gate pitch.
set contact_lift 0.375
set contact_stagger 0.54

# Channel pitches
set track_pitch 0.46
set track_width 0.23
set spine_pitch 0.6
set spine_width 0.26
set jumper_pitch 0.5
set channel_margin 0.45

set layout_dir build/layout
file mkdir $layout_dir

# Shared drawing helpers: the grid, boxes and the upper vias
source layout/drawing.tcl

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
    sky130::mcon_draw horz
}

# Record a pin that leaves a strip on local interconnect
proc add_pin {side net x y} {
    global row_pins
    lappend row_pins [list $side $net $x $y]
}

# Draw one strip of gates in series along x
# A series stack is one strip, so the node inside the stack carries no wiring. Contacts leave
# downward on local interconnect to the node channel under the row, gates upward to the gate
# channel above it.
# items alternate node and gate: a node is a net, or "-" for a stack node with no contact,
# and a gate is {net width}. The strip sits on y with its bottom edge aligned. Returns the
# right end of its diffusion.
proc draw_strip {polarity items x y} {
    global gate_pitch gate_length end_extension contact_size diff_surround poly_endcap contact_lift contact_stagger
    global step_extra overhang
    set diff [expr {$polarity eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$polarity eq "n" ? "ndc" : "pdc"}]
    set nodes {}
    set gates {}
    foreach {node gate} [concat $items {{}}] {
        lappend nodes $node
        if {$gate ne ""} {lappend gates $gate}
    }
    set widest 0
    foreach gate $gates {
        set widest [expr {max($widest, [lindex $gate 1])}]
    }

    # Place the gates and the nodes between them
    # Where the width steps, the wider gate's diffusion must overhang it by 0.25 um and stay
    # clear of the narrower gate's poly, so the gates there sit a little further apart.
    set gate_count [llength $gates]
    set gate_x(0) [expr {$x + $end_extension + $gate_length / 2.0}]
    for {set k 1} {$k < $gate_count} {incr k} {
        set extra [expr {[lindex [lindex $gates $k] 1] == [lindex [lindex $gates [expr {$k - 1}]] 1] ? 0 : $step_extra}]
        set gate_x($k) [expr {$gate_x([expr {$k - 1}]) + $gate_pitch + $extra}]
    }
    set node_count [llength $nodes]
    set node_x(0) [expr {$x + $end_extension / 2.0}]
    for {set k 1} {$k < $gate_count} {incr k} {
        set node_x($k) [expr {($gate_x([expr {$k - 1}]) + $gate_x($k)) / 2.0}]
    }
    set last [expr {$gate_count - 1}]
    set right [expr {$gate_x($last) + $gate_length / 2.0 + $end_extension}]
    set node_x($gate_count) [expr {$right - $end_extension / 2.0}]

    # Paint the diffusion gate by gate, each at its own width
    for {set k 0} {$k < $gate_count} {incr k} {
        set width [lindex [lindex $gates $k] 1]
        set left [expr {$k == 0 ? $x : $node_x($k)}]
        set next [expr {$k == $last ? $right : $node_x([expr {$k + 1}])}]
        if {$k > 0 && [lindex [lindex $gates [expr {$k - 1}]] 1] < $width} {
            set left [expr {$gate_x($k) - $gate_length / 2.0 - $overhang}]
        }
        if {$k < $last && [lindex [lindex $gates [expr {$k + 1}]] 1] < $width} {
            set next [expr {$gate_x($k) + $gate_length / 2.0 + $overhang}]
        }
        rect $diff $left $y $next [expr {$y + $width}]
    }

    # Contact the nodes and take each down on local interconnect
    for {set k 0} {$k < $node_count} {incr k} {
        set net [lindex $nodes $k]
        if {$net eq "-"} continue
        set height 1e9
        if {$k > 0} {set height [lindex [lindex $gates [expr {$k - 1}]] 1]}
        if {$k < [llength $gates]} {set height [expr {min($height, [lindex [lindex $gates $k] 1])}]}
        set top [expr {$y + $height - $diff_surround}]
        set half [expr {$contact_size / 2.0}]
        rect $contact [expr {$node_x($k) - $half}] [expr {$y + $diff_surround}] [expr {$node_x($k) + $half}] $top
        rect li [expr {$node_x($k) - $half}] [expr {$y + $diff_surround - 0.08}] [expr {$node_x($k) + $half}] [expr {$top + 0.08}]
        add_pin node $net $node_x($k) [expr {$y + $diff_surround - 0.08}]
    }

    # Draw the gates with their contacts above the widest part of the strip
    set k 0
    foreach gate $gates {
        set net [lindex $gate 0]
        set centre $gate_x($k)
        set contact_y [expr {$y + $widest + $contact_lift + ($k % 2) * $contact_stagger}]
        rect poly [expr {$centre - $gate_length / 2.0}] [expr {$y - $poly_endcap}] \
            [expr {$centre + $gate_length / 2.0}] [expr {$contact_y + 0.085}]
        rect poly [expr {$centre - 0.135}] [expr {$contact_y - 0.165}] [expr {$centre + 0.135}] [expr {$contact_y + 0.165}]
        centred_box $centre $contact_y 0.17 0.17
        paint pc
        rect li [expr {$centre - 0.085}] [expr {$contact_y - 0.165}] [expr {$centre + 0.085}] [expr {$contact_y + 0.165}]
        add_pin gate $net $centre [expr {$contact_y - 0.165}]
        incr k
    }
    return [list $right [expr {$y + $widest + $contact_lift + $contact_stagger + 0.165}]]
}

# Draw a substrate or well tap and take it down like a node
proc draw_tap {polarity net x y} {
    global tap_size
    set tap [expr {$polarity eq "n" ? "nsd" : "psd"}]
    set contact [expr {$polarity eq "n" ? "nsc" : "psc"}]
    set centre_x [expr {$x + $tap_size / 2.0}]
    set centre_y [expr {$y + $tap_size / 2.0}]
    rect $tap $x $y [expr {$x + $tap_size}] [expr {$y + $tap_size}]
    centred_box $centre_x $centre_y 0.17 0.17
    paint $contact
    rect li [expr {$centre_x - 0.085}] [expr {$centre_y - 0.165}] [expr {$centre_x + 0.085}] [expr {$centre_y + 0.165}]
    add_pin node $net $centre_x [expr {$centre_y - 0.165}]
    return [expr {$x + $tap_size}]
}

# Collect the rows from the bottom up
# Each row lists its NMOS strips and its PMOS strips, left to right. The widths are those of
# spice/div5.sp, and every gate is 0.15 um long.
set rows {}
proc row {name nmos pmos} {
    global rows
    dict set rows $name [list $nmos $pmos]
}

# Output gate and the inverter of b
# b enters on the first gate of each region, next to its spine. The NAND's stack node s7 lies
# inside the NMOS strip.
row output {
    {b_b {b 0.63} vss {half 1.26} - {b_b 1.26} out}
} {
    {b_b {b 1.26} vdd {b_b 1.26} out {half 1.26} vdd}
}

# Delay flop on the falling edge
# x_n and y_n each lie between two gates of one strip, so their contacts are a gate pitch apart.
row delay {
    {half {y_n 0.84} vss {b 0.84} - {clk 0.84} x_n {rst 0.42} vss {clk 0.42} y_n}
} {
    {x_n {rst 1.26} - {b 1.26} vdd}
    {y_n {clk 2.1} - {x_n 2.1} vdd {y_n 2.1} - {clk 2.1} half}
}

# Flop C through the NAND
# The parallel PMOS of the NAND share vdd, and their drain s1_c is contacted at both ends of
# the pair, one gate pitch from each other.
row flop_c {
    {c {clk 1.26} - {y_c 1.26} vss {b_b 1.26} - {a 1.26} x_c {rst 0.42} vss {clk 1.26} - {x_c 1.26} y_c}
} {
    {x_c {clk 1.68} - {rst 1.68} s1_c {a 1.26} vdd {b_b 1.26} s1_c}
    {y_c {clk 0.84} vdd {y_c 1.68} c}
}

# Flop B, drawn from its output
# b reaches four rows, so its contacts sit at the left end of each region, next to its spine.
row flop_b {
    {b {clk 1.26} - {y_b 1.26} vss {clk 1.26} - {x_b 1.26} y_b {rst 0.42} vss {c 0.84} x_b}
} {
    {b {y_b 1.68} vdd}
    {y_b {clk 1.26} - {rst 1.26} vdd {c 1.26} - {clk 1.26} x_b}
}

# Flop A, drawn from its input
# b enters on the first NMOS gate, next to its spine, and a leaves at the right ends.
row flop_a {
    {x_a {b 0.84} vss {rst 0.42} y_a {x_a 1.26} - {clk 1.26} vss {y_a 1.26} - {clk 1.26} a}
} {
    {x_a {clk 1.26} - {b 1.26} vdd {rst 1.26} - {clk 1.26} y_a}
    {vdd {y_a 1.68} a}
}

# Order the tracks of a channel, nearest the strips first
# A flop's own nodes run next to its strips, so no other net's track lies between them and
# the devices. In the gate channel the clock runs between vss and vdd tracks, which shield it
# from those nodes and from the data nets beyond.
set shared_nets {vss clk vdd rst a b b_b c half out}
proc net_order {nets side} {
    global shared_nets
    set ordered {}
    foreach net [lsort $nets] {
        if {$net ni $shared_nets} {lappend ordered $net}
    }
    if {$side eq "gate" && "clk" in $nets} {
        set nets [concat $nets vss vdd]
    }
    foreach net $shared_nets {
        if {$net in $nets && $net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}

# Place the spines
# The clock spine sits between vss and vdd. rst runs outermost, because beside the spine of b
# it took 5 fF from b and kicked the reset devices of every flop. The ports leave on stubs to
# the left edge.
set spine_nets {rst vss clk vdd b half b_b a c}
set spine_x 0.8
foreach net $spine_nets {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $spine_pitch}]
}
set rows_left [expr {$spine_x + 0.5}]

load div5 -silent
snap internal
drc off

set row_base 0.4
set channels {}
# Place each row over its node channel
# A row holds one flop: an NMOS region with its substrate tap, then an n-well with the PMOS
# strips and its tap. A net in both channels of a row joins them on a metal 2 jumper.
dict for {row_name regions} $rows {
    puts "div5: placing row $row_name"
    lassign $regions nmos pmos
    set row_pins {}

    # Size the node channel under the row
    set node_nets {}
    set gate_nets {}
    foreach strip [concat $nmos $pmos] {
        foreach {node gate} [concat $strip {{}}] {
            if {$node ne "-" && $node ni $node_nets} {lappend node_nets $node}
            if {$gate ne "" && [lindex $gate 0] ni $gate_nets} {lappend gate_nets [lindex $gate 0]}
        }
    }
    if {"vss" ni $node_nets} {lappend node_nets vss}
    if {"vdd" ni $node_nets} {lappend node_nets vdd}
    set node_order [net_order $node_nets node]
    set strip_y [expr {$row_base + $channel_margin + [llength $node_order] * $track_pitch + 0.3}]

    # Place the NMOS region after its tap
    set x $rows_left
    set x [expr {[draw_tap p vss $x $strip_y] + $strip_gap}]
    set strip_top $strip_y
    foreach strip $nmos {
        lassign [draw_strip n $strip $x $strip_y] right top
        set strip_top [expr {max($strip_top, $top)}]
        set x [expr {$right + $strip_gap}]
    }

    # Place the PMOS region and its tap inside one well
    set well_left [expr {$x - $strip_gap + $well_gap}]
    set x [expr {$well_left + $well_surround}]
    set widest_p 0
    foreach strip $pmos {
        lassign [draw_strip p $strip $x $strip_y] right top
        set strip_top [expr {max($strip_top, $top)}]
        foreach {node gate} [concat $strip {{}}] {
            if {$gate ne ""} {set widest_p [expr {max($widest_p, [lindex $gate 1])}]}
        }
        set x [expr {$right + $strip_gap}]
    }
    set x [draw_tap n vdd $x $strip_y]
    set row_right [expr {$x + $well_surround}]
    rect nwell $well_left [expr {$strip_y - $well_surround}] $row_right [expr {$strip_y + $widest_p + $well_surround}]

    # Assign the tracks of both channels
    set y_track [expr {$strip_y - 0.3 - $track_width / 2.0}]
    foreach net $node_order {
        set track($row_name,node,$net) $y_track
        set y_track [expr {$y_track - $track_pitch}]
    }
    set gate_order [net_order $gate_nets gate]
    set y_track [expr {$strip_top + 0.3 + $track_width / 2.0}]
    foreach net $gate_order {
        set track($row_name,gate,$net) $y_track
        set y_track [expr {$y_track + $track_pitch}]
    }
    set row_top [expr {$y_track - $track_pitch + $track_width / 2.0}]

    # Run each pin on local interconnect to its track
    foreach pin $row_pins {
        lassign $pin side net pin_x pin_y
        set y_track $track($row_name,$side,$net)
        rect li [expr {$pin_x - 0.085}] $pin_y [expr {$pin_x + 0.085}] $y_track
        rect li [expr {$pin_x - 0.085}] [expr {$y_track - 0.085}] [expr {$pin_x + 0.085}] [expr {$y_track + 0.085}]
        via_li_m1 $pin_x $y_track
        lappend span($row_name,$side,$net) $pin_x
    }

    # Join the nets that leave on both sides of the strips
    set jumper_nets {}
    foreach net $gate_order {
        if {$net in $spine_nets} continue
        if {[info exists track($row_name,node,$net)] && [info exists span($row_name,gate,$net)]} {
            lappend jumper_nets $net
        }
    }
    set last_jumper -1e9
    foreach net $jumper_nets {
        set pins [concat $span($row_name,node,$net) $span($row_name,gate,$net)]
        set jumper_x [expr {max([tcl::mathfunc::min {*}$pins], $last_jumper + $jumper_pitch)}]
        set last_jumper $jumper_x
        set low $track($row_name,node,$net)
        set high $track($row_name,gate,$net)
        rect m2 [expr {$jumper_x - 0.13}] $low [expr {$jumper_x + 0.13}] $high
        via_m1_m2 $jumper_x $low
        via_m1_m2 $jumper_x $high
        lappend span($row_name,node,$net) $jumper_x
        lappend span($row_name,gate,$net) $jumper_x
    }

    # Draw the tracks, from the spine where the net has one
    foreach side {node gate} {
        set order [expr {$side eq "node" ? $node_order : $gate_order}]
        foreach net $order {
            set y_track $track($row_name,$side,$net)
            set ends [expr {[info exists span($row_name,$side,$net)] ? $span($row_name,$side,$net) : {}}]
            if {$net in $spine_nets} {
                lappend ends $spine($net)
                via_m1_m2 $spine($net) $y_track
                lappend spine_span($net) $y_track
            }
            if {$net in {vss vdd}} {lappend ends $row_right}
            set half [expr {$track_width / 2.0}]
            rect m1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$y_track - $half}] \
                [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$y_track + $half}]
        }
    }
    set row_base [expr {$row_top + $channel_margin}]
}

# Draw the spines
foreach net $spine_nets {
    set low [tcl::mathfunc::min {*}$spine_span($net)]
    set high [tcl::mathfunc::max {*}$spine_span($net)]
    rect m2 [expr {$spine($net) - $spine_width / 2.0}] [expr {$low - 0.18}] \
        [expr {$spine($net) + $spine_width / 2.0}] [expr {$high + 0.18}]
}

# Label the ports at the left edge
# The clock enters on flop B's gate channel, midway between those of flops A and C, so the
# spine gives those two the same length. out leaves from the bottom row.
set port_tracks {clk {flop_b gate} rst {delay gate} out {output node} vdd {output node} vss {output node}}
set port_index 0
foreach {net place} $port_tracks {
    incr port_index
    lassign $place row_name side
    set y_track $track($row_name,$side,$net)
    set half [expr {$track_width / 2.0}]
    set inner [expr {[info exists spine($net)] ? $spine($net) : [tcl::mathfunc::min {*}$span($row_name,$side,$net)]}]
    rect m1 0 [expr {$y_track - $half}] $inner [expr {$y_track + $half}]
    set_box 0 [expr {$y_track - $half}] 0.23 [expr {$y_track + $half}]
    label $net w metal1
    port make $port_index
}

# Report the clock spine's length from the port to each flop
foreach row_name {flop_a flop_b flop_c delay} {
    puts [format "div5: clock spine to %s %.2f um" $row_name [expr {abs($track($row_name,gate,clk) - $track(flop_b,gate,clk))}]]
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "div5: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $layout_dir/div5.gds
puts "div5: wrote $layout_dir/div5.gds"
quit -noprompt
