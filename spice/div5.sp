* Divide-by-5 prescaler
.subckt div5 clk rst out vdd vss

* Count A = ~B, B = ~C, C = nand(A, ~B)
* Resetting to A B C N = 1 1 0 0 puts the first rising edge of out on the fifth clock edge after release.
* Every unused state enters the count within two clocks.

* Clock flop A
xmp_d_a s1_a b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair charges x within the low phase
xmp_clk1_a x_a clk s1_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair charges x within the low phase
xmn_d_a x_a b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single device discharges x
xmp_pre_a pr_a rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ in series with the precharge, so 1.5x
xmp_clk2_a y_a clk pr_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharges y in half a period
xmn_rst_a y_a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_a y_a x_a ev_a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmn_clk2_a ev_a clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmp_y_a a y_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the next stages' gates
xmn_clk3_a a clk dn_a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output
xmn_y_a dn_a y_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output

* Clock flop B
xmp_d_b s1_b c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair charges x within the low phase
xmp_clk1_b x_b clk s1_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair charges x within the low phase
xmn_d_b x_b c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single device discharges x
xmp_pre_b pr_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ in series with the precharge, so 1.5x
xmp_clk2_b y_b clk pr_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharges y in half a period
xmn_rst_b y_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_b y_b x_b ev_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmn_clk2_b ev_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmp_y_b b y_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the next stages' gates
xmn_clk3_b b clk dn_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output
xmn_y_b dn_b y_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output

* Clock flop C through the NAND
xmp_a_c s1_c a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-up, one of a stack of three
xmp_bb_c s1_c b_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-up, one of a stack of three
xmp_rst_c s2_c rst s1_c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three, so wider
xmp_clk1_c x_c clk s2_c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three, so wider
xmn_a_c x_c a s3_c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-down stack of two
xmn_bb_c s3_c b_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nand pull-down stack of two
xmn_rst_c x_c rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of x low, minimum
xmp_clk2_c y_c clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y in half a period
xmn_x_c y_c x_c ev_c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmn_clk2_c ev_c clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack, sets clock-to-output
xmp_y_c c y_c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the next stages' gates
xmn_clk3_c c clk dn_c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output
xmn_y_c dn_c y_c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack, sets clock-to-output

* Invert B
xmp_inv_b b_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x the NMOS, loads b lightly
xmn_inv_b b_b b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of flop c's nand input

* Delay ~B by half a clock on the falling edge
xmp_d_n s1_n b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up stack of two
xmp_rst_n x_n rst s1_n vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up stack of two
xmn_clk1_n x_n clk s4_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges x within the high phase
xmn_d_n s4_n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges x within the high phase
xmn_rst_n x_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of x low, minimum
xmp_x_n s5_n x_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ evaluate stack of two PMOS, sets clock-to-output
xmp_clk2_n y_n clk s5_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ evaluate stack of two PMOS, sets clock-to-output
xmn_clk2_n y_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges y in half a period, minimum
xmp_y_n s6_n y_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ output stack of two PMOS
xmp_clk3_n half clk s6_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ output stack of two PMOS
xmn_y_n half y_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single NMOS pull-down

* Combine for 50% duty
xmp_out_bb out b_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the first divide-by-2 clock, about 8 fF
xmp_out_half out half vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the first divide-by-2 clock, about 8 fF
xmn_out_bb out b_b s7 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two, matches the PMOS
xmn_out_half s7 half vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two, matches the PMOS

* Load the inner nets with estimated wiring
* The macro's benches simulate these estimates until the drawn cell's extraction replaces them,
* and the cell's own sign-off compares its layout with this file less these capacitors (make layout).
* Flops A and C sit in one row pair, and the NAND, the delay flop, the inverter and flop B
* mirror them below, about 15 by 12 um. A stack node is a 1 um jumper between two contacted
* diffusions. clk, rst and out carry their wiring at the top level.
* Routes are metal 1 at 0.2 fF/um, the mean of a minimum track with a neighbour at minimum
* spacing on one side and on both (0.16 and 0.23 fF/um, the neighbour taken as ground, in
* Magic's extraction with the kit's sky130A tech file).
Cw_a a vss 0.8f $ 4 um at 0.2 fF/um
Cw_b b vss 3f $ 15 um at 0.2 fF/um
Cw_c c vss 1.6f $ 8 um at 0.2 fF/um
Cw_b_b b_b vss 2.8f $ 14 um at 0.2 fF/um
Cw_half half vss 0.8f $ 4 um at 0.2 fF/um
Cw_x_a x_a vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_a y_a vss 1f $ 5 um at 0.2 fF/um
Cw_x_b x_b vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_b y_b vss 1f $ 5 um at 0.2 fF/um
Cw_x_c x_c vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_c y_c vss 1f $ 5 um at 0.2 fF/um
Cw_x_n x_n vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_n y_n vss 1f $ 5 um at 0.2 fF/um
Cw_s1_a s1_a vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_a pr_a vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_a ev_a vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_a dn_a vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_b s1_b vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_b pr_b vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_b ev_b vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_b dn_b vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_c s1_c vss 0.2f $ 1 um at 0.2 fF/um
Cw_s2_c s2_c vss 0.2f $ 1 um at 0.2 fF/um
Cw_s3_c s3_c vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_c ev_c vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_c dn_c vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_n s1_n vss 0.2f $ 1 um at 0.2 fF/um
Cw_s4_n s4_n vss 0.2f $ 1 um at 0.2 fF/um
Cw_s5_n s5_n vss 0.2f $ 1 um at 0.2 fF/um
Cw_s6_n s6_n vss 0.2f $ 1 um at 0.2 fF/um
Cw_s7 s7 vss 0.2f $ 1 um at 0.2 fF/um

.ends div5
