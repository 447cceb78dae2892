* Phase-frequency detector
.subckt pfd ref div rst up upb dn dnb vdd vss

* Clock the UP flop on ref, D tied high
xmp_hold_up hold_up clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, opened by clear so the reset draws no current
xmp_pre_up pre_up ref hold_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, a 20 ns low phase needs no more
xmn_clear_up pre_up clear vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ discharges pre fast, trims the reset pulse at ss and -40 C
xmp_set_up state_up pre_up vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ pulls state high in the reset path, 1.25x so that the loop's wiring keeps the pulse under 350 ps at ss_cold
xmn_clk_up state_up ref stack_up vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of two, wide so that state is settled low before the reset comes, whatever the offset
xmn_pre_up stack_up pre_up vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of two, as wide as its partner

* Drive up and upb in step
* Three inverters taper up to the pump's switch gates, so that the edges stay short beside the
* break-before-make window of the steering switches, and the detector's inner nodes keep their load.
xmp_pass_up state_up vss pass_up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always-on pass gate, matches one inverter delay
xmn_pass_up state_up vdd pass_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so that pass_up falls as late as mid_up rises; up and upb cross within 3 ps at tt
xmp_up1 up1 pass_up vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ first of three, the load that pass_up was sized for
xmn_up1 up1 pass_up vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ half the PMOS
xmp_up2 up2 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ fan-out of 2.5
xmn_up2 up2 up1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ half the PMOS
xmp_up up up2 vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ fan-out of 2.5, edges of about 20 ps into the drawn pump's 50 fF of gates and wire
xmn_up up up2 vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.15 ad=4.5675 as=4.5675 pd=32.08 ps=32.08 $ half the PMOS
xmp_load_up vdd pass_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the detector's load on mid
xmn_load_up vss pass_up vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ copies the detector's load on mid
xmp_mid_up mid_up state_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same input load as the pass gate
xmn_mid_up mid_up state_up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the pass gate
xmp_upb1 upb1 mid_up vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ first of three, the load that mid_up was sized for
xmn_upb1 upb1 mid_up vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ half the PMOS
xmp_upb2 upb2 upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ fan-out of 2.5
xmn_upb2 upb2 upb1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ half the PMOS
xmp_upb upb upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ fan-out of 2.5, edges of about 20 ps into the drawn pump's 50 fF of gates and wire
xmn_upb upb upb2 vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.15 ad=4.5675 as=4.5675 pd=32.08 ps=32.08 $ half the PMOS

* Clock the DN flop on div, D tied high
xmp_hold_dn hold_dn clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, opened by clear so the reset draws no current
xmp_pre_dn pre_dn div hold_dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, a 20 ns low phase needs no more
xmn_clear_dn pre_dn clear vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ discharges pre fast, trims the reset pulse at ss and -40 C
xmp_set_dn state_dn pre_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ pulls state high in the reset path, 1.25x so that the loop's wiring keeps the pulse under 350 ps at ss_cold
xmn_clk_dn state_dn div stack_dn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of two, wide so that state is settled low before the reset comes, whatever the offset
xmn_pre_dn stack_dn pre_dn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of two, as wide as its partner

* Drive dn and dnb in step, as up and upb
xmp_pass_dn state_dn vss pass_dn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always-on pass gate, matches one inverter delay
xmn_pass_dn state_dn vdd pass_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so that pass_dn falls as late as mid_dn rises; dn and dnb cross within 3 ps at tt
xmp_dn1 dn1 pass_dn vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ first of three, the load that pass_dn was sized for
xmn_dn1 dn1 pass_dn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ half the PMOS
xmp_dn2 dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ fan-out of 2.5
xmn_dn2 dn2 dn1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ half the PMOS
xmp_dn dn dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ fan-out of 2.5, edges of about 20 ps into the drawn pump's 50 fF of gates and wire
xmn_dn dn dn2 vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.15 ad=4.5675 as=4.5675 pd=32.08 ps=32.08 $ half the PMOS
xmp_load_dn vdd pass_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the detector's load on mid
xmn_load_dn vss pass_dn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ copies the detector's load on mid
xmp_mid_dn mid_dn state_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same input load as the pass gate
xmn_mid_dn mid_dn state_dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as the pass gate
xmp_dnb1 dnb1 mid_dn vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ first of three, the load that mid_dn was sized for
xmn_dnb1 dnb1 mid_dn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ half the PMOS
xmp_dnb2 dnb2 dnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ fan-out of 2.5
xmn_dnb2 dnb2 dnb1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ half the PMOS
xmp_dnb dnb dnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ fan-out of 2.5, edges of about 20 ps into the drawn pump's 50 fF of gates and wire
xmn_dnb dnb dnb2 vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.15 ad=4.5675 as=4.5675 pd=32.08 ps=32.08 $ half the PMOS

* Detect both high
xmp_both_up both_b mid_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmp_both_dn both_b mid_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmn_both_up both_b mid_up both_s vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ nand pull-down stack of two, wide because a slow stack stretches the pulse most at ss and -40 C
xmn_both_dn both_s mid_dn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ nand pull-down stack of two, as wide as its partner

* Delay the reset against the dead zone
* No delay stage is placed here. The loop from both outputs high through clear and back already holds UP and DN together for 209 to 331 ps over the corners at the outputs (bench pfd), beyond the pump's turn-on, and an added stage would push the slow corner towards 350 ps.

* Merge the external reset
xmp_rst_b rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, small
xmn_rst_b rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_clear_sense clear both_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives four clear gates fast
xmp_clear_rst clear rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, small
xmn_clear_sense clear both_b clear_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-down stack of two
xmn_clear_rst clear_s rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-down stack of two

* Load the inner nets with estimated wiring
* The UP half is one row pair (flop, pass gate and mid inverter, then the two output chains
* interleaved stage by stage), the DN half mirrors it below, and the NAND and clear logic sit
* in a column at the flops' end, about 24 by 18 um. mid runs back to the NAND, clear spans both
* flops. A stack node is a 1 um jumper. The ports carry their wiring at the top level.
* Routes are metal 1 at 0.2 fF/um, the mean of a minimum track with a neighbour at minimum
* spacing on one side and on both (0.16 and 0.23 fF/um, the neighbour taken as ground, in
* Magic's extraction with the kit's sky130A tech file).
Cw_hold_up hold_up vss 0.2f $ 1 um at 0.2 fF/um
Cw_pre_up pre_up vss 1f $ 5 um at 0.2 fF/um
Cw_stack_up stack_up vss 0.2f $ 1 um at 0.2 fF/um
Cw_state_up state_up vss 1.2f $ 6 um at 0.2 fF/um
Cw_pass_up pass_up vss 1f $ 5 um at 0.2 fF/um
Cw_mid_up mid_up vss 2.6f $ 13 um at 0.2 fF/um
Cw_up1 up1 vss 0.6f $ 3 um at 0.2 fF/um
Cw_upb1 upb1 vss 0.6f $ 3 um at 0.2 fF/um
Cw_up2 up2 vss 1f $ 5 um at 0.2 fF/um
Cw_upb2 upb2 vss 1f $ 5 um at 0.2 fF/um
Cw_hold_dn hold_dn vss 0.2f $ 1 um at 0.2 fF/um
Cw_pre_dn pre_dn vss 1f $ 5 um at 0.2 fF/um
Cw_stack_dn stack_dn vss 0.2f $ 1 um at 0.2 fF/um
Cw_state_dn state_dn vss 1.2f $ 6 um at 0.2 fF/um
Cw_pass_dn pass_dn vss 1f $ 5 um at 0.2 fF/um
Cw_mid_dn mid_dn vss 2.6f $ 13 um at 0.2 fF/um
Cw_dn1 dn1 vss 0.6f $ 3 um at 0.2 fF/um
Cw_dnb1 dnb1 vss 0.6f $ 3 um at 0.2 fF/um
Cw_dn2 dn2 vss 1f $ 5 um at 0.2 fF/um
Cw_dnb2 dnb2 vss 1f $ 5 um at 0.2 fF/um
Cw_both_b both_b vss 0.6f $ 3 um at 0.2 fF/um
Cw_both_s both_s vss 0.2f $ 1 um at 0.2 fF/um
Cw_clear clear vss 2f $ 10 um at 0.2 fF/um
Cw_clear_s clear_s vss 0.2f $ 1 um at 0.2 fF/um
Cw_rst_b rst_b vss 0.4f $ 2 um at 0.2 fF/um

.ends pfd
