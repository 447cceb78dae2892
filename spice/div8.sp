* Divide-by-8
.subckt div8 clk rst out vdd vss

* Resetting every stage high makes the first rising edge of out come on the eighth clock edge after release.

* Divide by 2, stage 1
xmp_d_1 s1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 200 MHz needs no more
xmp_clk1_1 x_1 clk s1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two
xmn_d_1 x_1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_1 pr_1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmp_clk2_1 y_1 clk pr_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmn_rst_1 y_1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_1 y_1 x_1 ev_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmn_clk2_1 ev_1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmp_y_1 q1 y_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next stage's clock, a few fF
xmn_clk3_1 q1 clk dn_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two
xmn_y_1 dn_1 y_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two

* Divide by 2, stage 2
xmp_d_2 s1_2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 200 MHz needs no more
xmp_clk1_2 x_2 q1 s1_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two
xmn_d_2 x_2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_2 pr_2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmp_clk2_2 y_2 q1 pr_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmn_rst_2 y_2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_2 y_2 x_2 ev_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmn_clk2_2 ev_2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmp_y_2 q2 y_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next stage's clock, a few fF
xmn_clk3_2 q2 q1 dn_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two
xmn_y_2 dn_2 y_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two

* Divide by 2, stage 3
xmp_d_3 s1_3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 200 MHz needs no more
xmp_clk1_3 x_3 q2 s1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two
xmn_d_3 x_3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_3 pr_3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmp_clk2_3 y_3 q2 pr_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two
xmn_rst_3 y_3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_3 y_3 x_3 ev_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmn_clk2_3 ev_3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack of two
xmp_y_3 q3 y_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next stage's clock, a few fF
xmn_clk3_3 q3 q2 dn_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two
xmn_y_3 dn_3 y_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stack of two

* Buffer the dynamic output
xmp_buf q3_b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the dynamic node
xmn_buf q3_b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_out out q3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the PFD, the pin and the frequency counter, about 30 fF
xmn_out out q3_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the PMOS

* Load the inner nets with estimated wiring
* The three stages and the buffer sit in one row pair, about 20 by 5 um, and each stage's
* output runs back to its own input and on to the next stage's clock gates. A stack node is a
* 1 um jumper. clk, rst and out carry their wiring at the top level.
* Routes are metal 1 at 0.2 fF/um, the mean of a minimum track with a neighbour at minimum
* spacing on one side and on both (0.16 and 0.23 fF/um, the neighbour taken as ground, in
* Magic's extraction with the kit's sky130A tech file).
Cw_q1 q1 vss 2.4f $ 12 um at 0.2 fF/um
Cw_q2 q2 vss 2.4f $ 12 um at 0.2 fF/um
Cw_q3 q3 vss 1.6f $ 8 um at 0.2 fF/um
Cw_q3_b q3_b vss 0.6f $ 3 um at 0.2 fF/um
Cw_x_1 x_1 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_1 y_1 vss 1f $ 5 um at 0.2 fF/um
Cw_x_2 x_2 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_2 y_2 vss 1f $ 5 um at 0.2 fF/um
Cw_x_3 x_3 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_3 y_3 vss 1f $ 5 um at 0.2 fF/um
Cw_s1_1 s1_1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_1 pr_1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_1 ev_1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_1 dn_1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_2 s1_2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_2 pr_2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_2 ev_2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_2 dn_2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_3 s1_3 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_3 pr_3 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_3 ev_3 vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_3 dn_3 vss 0.2f $ 1 um at 0.2 fF/um

.ends div8
