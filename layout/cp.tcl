# Charge pump layout

# Matched units
set up_source_units 2
set up_source_w 100
set up_source_l 2
set up_source_fingers 4
set dn_source_units 4
set dn_source_w 25
set dn_source_l 4
set dn_source_fingers 1

# Wiring pitches
set track_pitch 0.9
set track_width 0.4
set riser_width 0.4
set riser_pitch 1.0
set spine_pitch 1.2
# Extra room beside each switch drive, so that the drives couple little to each other
set switch_gap 2.0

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
    sky130::mcon_draw
}

# Record a pin that a riser takes up to its net's track
proc add_pin {net x y layer} {
    global row_pins
    lappend row_pins [list $net $x $y $layer]
}

# Place one MOS device with its straps and stacks
# Even stripes are the source, odd stripes the drain. The drain bar runs on metal 1 below the
# guard ring, the source strap on metal 2 near the top of the stripes, the gate bar on metal 1
# over the top contacts. Returns the next free x and the top of the device.
proc place_mos {name device w l fingers drain gate source bulk x y} {
    global stripe_x0 stripe_y0 finger_extra ring_right_extra pad_gap ring_top_gap riser_pitch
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

    set pitch [expr {$l + $finger_extra}]
    set stripe_bottom [expr {$y + $stripe_y0}]
    set stripe_top [expr {$stripe_bottom + $finger_w}]
    set pad_bottom [expr {$stripe_top + [dict get $pad_gap $polarity]}]
    set ring_top [expr {$stripe_top + [dict get $ring_top_gap $polarity]}]
    set ring_right [expr {$x + $stripe_x0 + $fingers * $pitch + $ring_right_extra}]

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

    return [list [expr {max($ring_right + 1.0, $x + 4 * $riser_pitch)}] [expr {$ring_top + 0.2}]]
}

# Place one poly resistor lying along the row
proc place_resistor {name l end_a end_b bulk x y} {
    global riser_pitch
    set params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set params l $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name {*}$params
    select cell $name
    rotate 90
    select cell $name
    move to [grid $x]i [grid $y]i
    select cell $name
    set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
    select clear

    # Take each end up from its contact pad
    # The offsets are measured from the kit's resistor cell after the quarter turn.
    set pad_y [expr {$y + 1.175}]
    set a_x [expr {$x + 1.9125}]
    set b_x [expr {$x + $width - 1.9125}]
    via_m1_m2 $a_x $pad_y
    via_m2_m3 $a_x $pad_y
    add_pin $end_a $a_x $pad_y m3
    via_m1_m2 $b_x $pad_y
    via_m2_m3 $b_x $pad_y
    add_pin $end_b $b_x $pad_y m3

    # Tie the guard ring at its upper left corner
    set corner_x [expr {$x + 0.265}]
    set corner_y [expr {$y + 2.085}]
    via_li_m1 $corner_x $corner_y
    via_m1_m2 $corner_x $corner_y
    via_m2_m3 $corner_x $corner_y
    add_pin $bulk $corner_x $corner_y m3

    return [list [expr {$x + $width + 1.5}] [expr {$y + 2.55}]]
}

# Place one MIM capacitor
# Both plates leave on metal 4, because metal 3 is the bottom plate itself.
proc place_capacitor {name w l top bottom x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params

    # Take the top plate and the bottom plate's metal 4 strip on the right
    set top_x [expr {$x + $w / 2.0 + 0.2}]
    set bottom_x [expr {$x + $w + 1.6}]
    set plate_y [expr {$y + $l / 2.0 + 0.2}]
    add_pin $top $top_x $plate_y m4
    add_pin $bottom $bottom_x $plate_y m4

    # Keep the tracks above over 1.34 um from the bottom plate, as the MIM spacing rules ask
    return [list [expr {$x + $w + 4.0}] [expr {$y + $l + 1.4}]]
}

# Devices
# Each entry: instance, kind, w, l, fingers, then d g s b as in the schematic.
set devices {
    bias_reference     pfet_01v8      19   2     1   ib                ib                vdd             vdd
    bias_copycascode   pfet_01v8      40   0.5   4   ngate             upcascode         xbias_copyx     vdd
    bias_diodecascode  nfet_01v8      20   0.5   2   ngate             dncascode         xbias_ny        vss
    bias_tailsource    pfet_01v8      8    2     1   nbias             ib                vdd             vdd
    bias_taildiode     nfet_01v8      8    4     1   nbias             nbias             vss             vss
    bias_refpsink      nfet_01v8      10   4     1   vrefp             nbias             vss             vss
    bias_refnsource    pfet_01v8      10   2     1   vrefn             ib                vdd             vdd
    up_cascode         pfet_01v8      40   0.5   4   xlegup_steer      upcascode         x               vdd
    up_outn            nfet_01v8      6    0.15  1   xlegup_steer      up                out             vss
    up_outp            pfet_01v8      12   0.15  1   xlegup_steer      upb               out             vdd
    up_dummyn          nfet_01v8      6    0.15  1   xlegup_steer      upb               dummy           vss
    up_dummyp          pfet_01v8      12   0.15  1   xlegup_steer      up                dummy           vdd
    dn_cascode         nfet_01v8      20   0.5   2   xlegdn_steer      dncascode         y               vss
    dn_outn            nfet_01v8      6    0.15  1   xlegdn_steer      dn                out             vss
    dn_outp            pfet_01v8      12   0.15  1   xlegdn_steer      dnb               out             vdd
    dn_dummyn          nfet_01v8      6    0.15  1   xlegdn_steer      dnb               dummy           vss
    dn_dummyp          pfet_01v8      12   0.15  1   xlegdn_steer      dn                dummy           vdd
    boostup_tail       nfet_01v8      8    4     1   xboostup_tail     nbias             vss             vss
    boostup_inref_a    nfet_01v8      5    0.5   1   xboostup_folda    vrefp             xboostup_tail   vss
    boostup_inref_b    nfet_01v8      5    0.5   1   xboostup_folda    vrefp             xboostup_tail   vss
    boostup_insense_a  nfet_01v8      5    0.5   1   xboostup_foldb    x                 xboostup_tail   vss
    boostup_insense_b  nfet_01v8      5    0.5   1   xboostup_foldb    x                 xboostup_tail   vss
    boostup_topa       pfet_01v8      8    2     1   xboostup_folda    ib                vdd             vdd
    boostup_topb       pfet_01v8      8    2     1   xboostup_foldb    ib                vdd             vdd
    boostup_casa       pfet_01v8      4    0.5   1   xboostup_mirror   xboostup_casbias  xboostup_folda  vdd
    boostup_casb       pfet_01v8      4    0.5   1   upcascode         xboostup_casbias  xboostup_foldb  vdd
    boostup_casdiode   pfet_01v8      1    4     1   xboostup_casbias  xboostup_casbias  vdd             vdd
    boostup_cassink    nfet_01v8      4    4     1   xboostup_casbias  nbias             vss             vss
    boostup_mirrora    nfet_01v8      1    0.5   1   xboostup_mirror   xboostup_mirror   vss             vss
    boostup_mirrorb    nfet_01v8      1    0.5   1   upcascode         xboostup_mirror   vss             vss
    boostdn_tail       pfet_01v8      16   2     2   xboostdn_tail     ib                vdd             vdd
    boostdn_inref_a    pfet_01v8      5    0.5   1   xboostdn_mirror   vrefn             xboostdn_tail   xboostdn_tail
    boostdn_inref_b    pfet_01v8      5    0.5   1   xboostdn_mirror   vrefn             xboostdn_tail   xboostdn_tail
    boostdn_insense_a  pfet_01v8      5    0.5   1   dncascode         y                 xboostdn_tail   xboostdn_tail
    boostdn_insense_b  pfet_01v8      5    0.5   1   dncascode         y                 xboostdn_tail   xboostdn_tail
    boostdn_mirrora    nfet_01v8      1    0.5   1   xboostdn_mirror   xboostdn_mirror   vss             vss
    boostdn_mirrorb    nfet_01v8      1    0.5   1   dncascode         xboostdn_mirror   vss             vss
    buffer_nreference  pfet_01v8      28   2     4   xbuffer_ndiode    ib                vdd             vdd
    buffer_ndiode      nfet_01v8      8    1     1   xbuffer_ndiode    xbuffer_ndiode    vss             vss
    buffer_ntail       nfet_01v8      80   1     8   xbuffer_ntail     xbuffer_ndiode    vss             vss
    buffer_ninp_a      nfet_01v8_lvt  20   0.5   2   xbuffer_nmirror   out               xbuffer_ntail   vss
    buffer_ninp_b      nfet_01v8_lvt  20   0.5   2   xbuffer_nmirror   out               xbuffer_ntail   vss
    buffer_ninn_a      nfet_01v8_lvt  20   0.5   2   dummy             dummy             xbuffer_ntail   vss
    buffer_ninn_b      nfet_01v8_lvt  20   0.5   2   dummy             dummy             xbuffer_ntail   vss
    buffer_nloada      pfet_01v8_lvt  30   0.35  3   xbuffer_nmirror   xbuffer_nmirror   vdd             vdd
    buffer_nloadb      pfet_01v8_lvt  30   0.35  3   dummy             xbuffer_nmirror   vdd             vdd
    buffer_ptail       pfet_01v8      120  1     12  xbuffer_ptail     ib                vdd             vdd
    buffer_pinp_a      pfet_01v8_lvt  40   0.5   4   xbuffer_pmirror   out               xbuffer_ptail   xbuffer_ptail
    buffer_pinp_b      pfet_01v8_lvt  40   0.5   4   xbuffer_pmirror   out               xbuffer_ptail   xbuffer_ptail
    buffer_pinn_a      pfet_01v8_lvt  40   0.5   4   dummy             dummy             xbuffer_ptail   xbuffer_ptail
    buffer_pinn_b      pfet_01v8_lvt  40   0.5   4   dummy             dummy             xbuffer_ptail   xbuffer_ptail
    buffer_ploada      nfet_01v8      15   0.5   2   xbuffer_pmirror   xbuffer_pmirror   vss             vss
    buffer_ploadb      nfet_01v8      15   0.5   2   dummy             xbuffer_pmirror   vss             vss
}
foreach {name kind w l fingers drain gate source bulk} $devices {
    set device($name) [list $kind $w $l $fingers $drain $gate $source $bulk]
}

# Add the matched units and their dummies
for {set i 1} {$i <= $up_source_units} {incr i} {
    set device(up_source$i) [list pfet_01v8 $up_source_w $up_source_l $up_source_fingers x ib vdd vdd]
    set device(bias_copy$i) [list pfet_01v8 $up_source_w $up_source_l $up_source_fingers xbias_copyx ib vdd vdd]
}
for {set i 1} {$i <= $dn_source_units} {incr i} {
    set device(dn_source$i) [list nfet_01v8 $dn_source_w $dn_source_l $dn_source_fingers y ngate vss vss]
    set device(bias_diode$i) [list nfet_01v8 $dn_source_w $dn_source_l $dn_source_fingers xbias_ny ngate vss vss]
}
foreach side {left right} {
    set device(up_dummy_$side) [list pfet_01v8 $up_source_w $up_source_l $up_source_fingers vdd vdd vdd vdd]
    set device(dn_dummy_$side) [list nfet_01v8 $dn_source_w $dn_source_l $dn_source_fingers vss vss vss vss]
}

# Rows from the bottom up
# A row is a list of groups. Each PMOS group sits in one well and gets its own well fill.
set rows {
    nmos_matched {{dn_dummy_left bias_diode1 dn_source1 dn_source2 bias_diode2
                   dn_source3 bias_diode3 bias_diode4 dn_source4 dn_dummy_right}}
    nmos_legs {{bias_diodecascode bias_taildiode bias_refpsink buffer_ndiode buffer_ntail
                boostup_cassink}}
    nmos_amplifiers {{up_outn up_dummyn dn_outn dn_dummyn dn_cascode
                      boostup_tail boostup_inref_a boostup_insense_a boostup_inref_b boostup_insense_b
                      boostup_mirrora boostup_mirrorb boostdn_mirrora boostdn_mirrorb
                      buffer_ninp_a buffer_ninn_a buffer_ninp_b buffer_ninn_b buffer_ploada buffer_ploadb}}
    pmos_inputs {{up_outp up_dummyp dn_outp dn_dummyp up_cascode}
                 {boostdn_inref_a boostdn_insense_a boostdn_inref_b boostdn_insense_b}
                 {buffer_pinp_a buffer_pinn_a buffer_pinp_b buffer_pinn_b}}
    pmos_matched {{up_dummy_left up_source1 bias_copy1 bias_copy2 up_source2 up_dummy_right}}
    pmos_legs {{bias_reference bias_copycascode bias_tailsource bias_refnsource}}
    pmos_amplifiers {{boostup_topa boostup_topb boostup_casa boostup_casb boostup_casdiode boostdn_tail
                      buffer_nreference buffer_nloada buffer_nloadb buffer_ptail}}
    passives_up {resistor:bias_refpres capacitor:boostup_compensation}
    passives_dn {resistor:bias_refnres capacitor:boostdn_compensation}
}
set passive(bias_refpres) {86 vdd vrefp vss}
set passive(bias_refnres) {86 vrefn vss vss}
set passive(boostup_compensation) {10 10 upcascode vdd}
set passive(boostdn_compensation) {10 10 dncascode vss}

# Find the nets of each row
proc entry_nets {entry} {
    global device passive
    if {[string match *:* $entry]} {
        set nets {}
        foreach value [lrange $passive([lindex [split $entry :] 1]) end-2 end] {
            if {![string is double $value]} {lappend nets $value}
        }
        return $nets
    }
    return [lrange $device($entry) 4 7]
}
set net_rows [dict create]
foreach {row_name groups} $rows {
    foreach group $groups {
        foreach entry $group {
            foreach net [entry_nets $entry] {
                if {![dict exists $net_rows $net] || $row_name ni [dict get $net_rows $net]} {
                    dict lappend net_rows $net $row_name
                }
            }
        }
    }
}

# Order the spines and tracks
# The switch drives sit outermost and the rails next to them, so that no switch drive runs
# beside an analog net for the height of the cell. The dummy node swings while only one
# current is on, so it runs between vdd and vss, away from the bias lines that it would
# otherwise kick (ib, nbias and dncascode took 11 to 21 fF from it). Near lock UP and DN rise
# together and UPB and DNB fall together, so each drive runs beside its partner of the same
# sense and only DN and UPB run side by side in opposite senses.
set switch_nets {up dn upb dnb}
set shielded_nets {vdd dummy vss}
proc net_order {nets} {
    global switch_nets shielded_nets
    set ordered {}
    foreach net [concat $switch_nets $shielded_nets [lsort $nets]] {
        if {$net in $nets && $net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}
set spine_nets {}
foreach net [net_order [dict keys $net_rows]] {
    if {[llength [dict get $net_rows $net]] > 1} {lappend spine_nets $net}
}
set spine_left 0.0
set ring_margin 2.5
set switch_spines 0
foreach net $spine_nets {
    if {$net in $switch_nets} {incr switch_spines}
}
set rows_left [expr {$spine_left + [llength $spine_nets] * $spine_pitch + $switch_spines * $switch_gap + 2 * $ring_margin + 2.0}]

load cp -silent
snap internal
drc off

set row_y 3.0
set channels {}
set row_extents {}
foreach {row_name groups} $rows {
    puts "cp: placing row $row_name"
    set row_pins {}
    set x $rows_left
    set row_top $row_y
    set well_fills {}
    foreach group $groups {
        if {[string match *:* $group]} {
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
        foreach name $group {
            lassign $device($name) kind w l fingers drain gate source bulk
            lassign [place_mos $name $kind $w $l $fingers $drain $gate $source $bulk $x $row_y] x top
            set group_top [expr {max($group_top, $top)}]
        }
        set row_top [expr {max($row_top, $group_top)}]
        if {[string index $kind 0] eq "p"} {
            lappend well_fills [list [expr {$group_left - 0.265}] [expr {$row_y - 0.265}] \
                [expr {$x - 1.0 + 0.1}] [expr {$group_top + 0.1}]]
            # Leave room for the well spacing between groups
            set x [expr {$x + 2.0}]
        }
    }
    set row_right $x

    # Fill the wells between devices of one group
    foreach fill $well_fills {
        rect nwell {*}$fill
    }

    # Assign one track a net above the row
    set row_nets {}
    foreach pin $row_pins {
        set net [lindex $pin 0]
        if {[lsearch $row_nets $net] < 0} {lappend row_nets $net}
    }
    set row_nets [net_order $row_nets]
    set track_y [expr {$row_top + 1.0}]
    foreach net $row_nets {
        set track($row_name,$net) $track_y
        set track_y [expr {$track_y + $track_pitch}]
        if {$net in $switch_nets} {set track_y [expr {$track_y + $switch_gap}]}
    }

    # Run each pin up to its track
    foreach pin $row_pins {
        lassign $pin net pin_x pin_y layer
        set y_track $track($row_name,$net)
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
        lappend track_span($row_name,$net) $pin_x
    }
    lappend channels $row_name $row_nets
    lappend row_extents $row_name [list $row_y $row_top $track_y $row_right]
    set row_y [expr {$track_y + 2.0}]

    # Leave room between the NMOS and PMOS guard rings
    if {$row_name eq "nmos_amplifiers"} {
        set row_y [expr {$row_y + 3.0}]
    }
}

# Draw the tracks, with a spine on the left for each net that spans rows
set spine_x [expr {$spine_left + 0.5}]
foreach net [concat $spine_nets [lsort [dict keys $net_rows]]] {
    if {[info exists drawn($net)]} continue
    set drawn($net) 1
    set track_list {}
    foreach {row_name row_nets} $channels {
        if {[lsearch $row_nets $net] >= 0} {lappend track_list $row_name}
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
        if {$net in $switch_nets} {set spine_x [expr {$spine_x + $switch_gap}]}
    } else {
        set row_name [lindex $track_list 0]
        set y_track $track($row_name,$net)
        rect m2 [expr {[tcl::mathfunc::min {*}$track_span($row_name,$net)] - 0.25}] [expr {$y_track - $half}] \
            [expr {[tcl::mathfunc::max {*}$track_span($row_name,$net)] + 0.25}] [expr {$y_track + $half}]
    }
}

# Guard rings around the NMOS and PMOS groups
# Each ring is tied where the supply track of a row crosses its left side.
proc guard_ring {left bottom right top tap_type implant net rows_inside} {
    global track track_width
    set_box $left $bottom $right $top
    sky130::guard_ring_draw $tap_type $implant
    foreach row_name $rows_inside {
        if {![info exists track($row_name,$net)]} continue
        set y_track $track($row_name,$net)
        via_li_m1 $left $y_track
        via_m1_m2 $left $y_track
    }
}
set ring_left [expr {$rows_left - $ring_margin}]
set rings {
    nmos {nmos_matched nmos_legs nmos_amplifiers} psc psd vss
    pmos {pmos_inputs pmos_matched pmos_legs pmos_amplifiers} nsc nsd vdd
}
foreach {group group_rows tap_type implant net} $rings {
    puts "cp: drawing the $group guard ring"
    set bottom 1e9
    set top -1e9
    set right -1e9
    foreach row_name $group_rows {
        lassign [dict get $row_extents $row_name] row_base row_top channel_top row_right
        set bottom [expr {min($bottom, $row_base - 2.2)}]
        set top [expr {max($top, $channel_top + 0.6)}]
        set right [expr {max($right, $row_right + 0.5)}]
    }
    guard_ring $ring_left $bottom $right $top $tap_type $implant $net $group_rows
    if {$tap_type eq "nsc"} {
        set half 0.45
        foreach {x1 x2} [list [expr {$ring_left - $half}] [expr {$ring_left + $half}] [expr {$right - $half}] [expr {$right + $half}]] {
            rect nwell $x1 [expr {$bottom - $half}] $x2 [expr {$top + $half}]
        }
        foreach {y1 y2} [list [expr {$bottom - $half}] [expr {$bottom + $half}] [expr {$top - $half}] [expr {$top + $half}]] {
            rect nwell [expr {$ring_left - $half}] $y1 [expr {$right + $half}] $y2
        }
    }
}

# Label the ports on their tracks
set port_index 0
foreach net {up upb dn dnb out ib vdd vss} {
    incr port_index
    foreach {row_name row_nets} $channels {
        if {[lsearch $row_nets $net] >= 0} {
            set y_track $track($row_name,$net)
            set x_label [expr {[info exists spine($net)] ? $spine($net) + 0.6 : [tcl::mathfunc::min {*}$track_span($row_name,$net)]}]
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
puts [format "cp: size %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write $layout_dir/cp.gds
puts "cp: wrote $layout_dir/cp.gds"
quit -noprompt
