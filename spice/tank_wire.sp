* Tank wiring of the drawn VCO core
.subckt tank_wire lp ln lp_coil ln_coil

* Wiring from the coil's pins to the core
* Each side is a 10 um metal 5 strap, 340 um from the pin at the top edge to the lowest row, 22 um
* from its partner (layout/vco.tcl). The tank's capacitance hangs along the strap, so each segment
* counts with the square of the share of capacitance beyond it, which leaves 86 um of strap.
rwire_p lp mid_p 0.3 $ 86 um at 0.029 Ohm/sq (metal 5 in the kit's Magic extraction rules, sky130A.tech) is 0.25 Ohm, and the rows' metal 4 tracks and risers about 0.05 Ohm more
lwire_p mid_p lp_coil 37p $ half the loop of the two straps, 0.86 pH/um for 10 um strips 1.26 um thick at 22 um, over 86 um
rwire_n ln mid_n 0.3 $ same as the p side
lwire_n mid_n ln_coil 37p $ same as the p side

.ends tank_wire
