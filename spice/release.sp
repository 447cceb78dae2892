* Release sequencer
.subckt release ref en test_en rst_pfd rst_div vdd vss

* Invert en for the resets
xmp_en_b en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
xmn_en_b en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Count eight reference cycles from en
* Ready holds x_1 low and stops the count. A first stage that kept toggling loaded ref differently on
* alternate cycles and moved the reference edge at the PFD by about 4 ps every other cycle, a line at 12.5 MHz.
xmp_d_1 s1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of three, 25 MHz needs no more
xmp_hold_1 s2_1 ready s1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of three, off once ready is set
xmp_clk1_1 x_1 ref s2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of three, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_d_1 x_1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_hold_1 x_1 ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of x low once ready is set, minimum
xmp_rst_1 pr_1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 25 MHz needs no more
xmp_clk2_1 y_1 ref pr_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_rst_1 y_1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_1 y_1 x_1 ev_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_1 ev_1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_1 q1 y_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_1 q1 ref dn_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_1 dn_1 y_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum

xmp_d_2 s1_2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 25 MHz needs no more
xmp_clk1_2 x_2 q1 s1_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_d_2 x_2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_2 pr_2 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 25 MHz needs no more
xmp_clk2_2 y_2 q1 pr_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_rst_2 y_2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_2 y_2 x_2 ev_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_2 ev_2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_2 q2 y_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_2 q2 q1 dn_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_2 dn_2 y_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum

xmp_d_3 s1_3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 25 MHz needs no more
xmp_clk1_3 x_3 q2 s1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_d_3 x_3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_3 pr_3 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 25 MHz needs no more
xmp_clk2_3 y_3 q2 pr_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_rst_3 y_3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_3 y_3 x_3 ev_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_3 ev_3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_3 q3 y_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_3 q3 q2 dn_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_3 dn_3 y_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum

* Flag the last count
xmp_term1 term_s1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three, static
xmp_term2 term_s2 q2 term_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three, static
xmp_term3 term q3 term_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three, static
xmn_term1 term q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_term2 term q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_term3 term q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Hold ready once set
xmp_ready_s1 ready_s1 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three, 25 MHz needs no more
xmp_ready_s2 ready_s2 term ready_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three
xmp_clk1_r x_r ref ready_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up stack of three, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_ready_held x_r ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn_ready_term x_r term vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_rst_r pr_r en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 25 MHz needs no more
xmp_clk2_r y_r ref pr_r vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack of two, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_rst_r y_r en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold of y low, minimum
xmn_x_r y_r x_r ev_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_r ev_r ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_r ready_b y_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_r ready_b ref dn_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_r dn_r y_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmp_ready ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
xmn_ready ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Synchronize test_en
xmp_d_t1 s1_t1 test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 25 MHz needs no more
xmp_clk1_t1 x_t1 ref s1_t1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_d_t1 x_t1 test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_clk2_t1 y_t1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_x_t1 y_t1 x_t1 ev_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_t1 ev_t1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_t1 t1_b y_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_t1 t1_b ref dn_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_t1 dn_t1 y_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmp_t1 t1 t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
xmn_t1 t1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xmp_d_t2 s1_t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 25 MHz needs no more
xmp_clk1_t2 x_t2 ref s1_t2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack of two, 0.5 um long to hold x low through the clock's high phase at ff, 85 C
xmn_d_t2 x_t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_clk2_t2 y_t2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y, 0.5 um long to hold y low through the clock's high phase at ff, 85 C
xmn_x_t2 y_t2 x_t2 ev_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmn_clk2_t2 ev_t2 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack of two, minimum
xmp_y_t2 t2_b y_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a few gates
xmn_clk3_t2 t2_b ref dn_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum
xmn_y_t2 dn_t2 y_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output stack of two, minimum

* Assert rst_pfd unless running and out of test
xmp_pfd_en rst_pfd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmp_pfd_ready rst_pfd ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmp_pfd_t1 rst_pfd t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmp_pfd_t2 rst_pfd t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, static
xmn_pfd_en rst_pfd en pfd_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of four, same drive as the rst_div stack
xmn_pfd_ready pfd_s1 ready pfd_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of four
xmn_pfd_t1 pfd_s2 t1_b pfd_s3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of four
xmn_pfd_t2 pfd_s3 t2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of four, last to switch on release

* Assert rst_div unless running, and from the fall of test_en to the release
* The reset is asserted by test_en itself, so it lasts at least one full reference cycle whatever the phase of the fall. Only its release is synchronous.
xmp_div_en rst_div en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pull-up
xmp_div_ready rst_div ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pull-up
xmp_div_t2 div_s4 t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pull-up stack of two
xmp_div_test rst_div test_en div_s4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pull-up stack of two
xmn_div_en rst_div en div_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three, 12 reset gates of the dividers
xmn_div_ready div_s1 ready div_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three
xmn_div_t2 div_s2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of three, last to switch on release
xmn_div_test div_s2 test_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds rst_div low during test

* Load the inner nets with estimated wiring
* The en inverter, the three counter flops and the NOR sit in one row pair, and the rst_div
* and rst_pfd gates, the two test_en flops and the ready flop mirror them below, the ready flop
* under the NOR, about 26 by 10 um. A stack node is a 1 um jumper. The ports carry their wiring
* at the top level.
* Routes are metal 1 at 0.2 fF/um, the mean of a minimum track with a neighbour at minimum
* spacing on one side and on both (0.16 and 0.23 fF/um, the neighbour taken as ground, in
* Magic's extraction with the kit's sky130A tech file).
Cw_en_b en_b vss 5.2f $ 26 um at 0.2 fF/um
Cw_q1 q1 vss 4f $ 20 um at 0.2 fF/um
Cw_q2 q2 vss 3f $ 15 um at 0.2 fF/um
Cw_q3 q3 vss 2f $ 10 um at 0.2 fF/um
Cw_term term vss 1.6f $ 8 um at 0.2 fF/um
Cw_ready_b ready_b vss 0.6f $ 3 um at 0.2 fF/um
Cw_ready ready vss 5.2f $ 26 um at 0.2 fF/um
Cw_t1_b t1_b vss 2.4f $ 12 um at 0.2 fF/um
Cw_t1 t1 vss 0.8f $ 4 um at 0.2 fF/um
Cw_t2_b t2_b vss 2f $ 10 um at 0.2 fF/um
Cw_x_1 x_1 vss 0.8f $ 4 um at 0.2 fF/um
Cw_s2_1 s2_1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_y_1 y_1 vss 1f $ 5 um at 0.2 fF/um
Cw_x_2 x_2 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_2 y_2 vss 1f $ 5 um at 0.2 fF/um
Cw_x_3 x_3 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_3 y_3 vss 1f $ 5 um at 0.2 fF/um
Cw_x_r x_r vss 1f $ 5 um at 0.2 fF/um
Cw_y_r y_r vss 1f $ 5 um at 0.2 fF/um
Cw_x_t1 x_t1 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_t1 y_t1 vss 1f $ 5 um at 0.2 fF/um
Cw_x_t2 x_t2 vss 0.8f $ 4 um at 0.2 fF/um
Cw_y_t2 y_t2 vss 1f $ 5 um at 0.2 fF/um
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
Cw_ready_s1 ready_s1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ready_s2 ready_s2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pr_r pr_r vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_r ev_r vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_r dn_r vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_t1 s1_t1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_t1 ev_t1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_t1 dn_t1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_s1_t2 s1_t2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_ev_t2 ev_t2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_dn_t2 dn_t2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_term_s1 term_s1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_term_s2 term_s2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pfd_s1 pfd_s1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pfd_s2 pfd_s2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_pfd_s3 pfd_s3 vss 0.2f $ 1 um at 0.2 fF/um
Cw_div_s1 div_s1 vss 0.2f $ 1 um at 0.2 fF/um
Cw_div_s2 div_s2 vss 0.2f $ 1 um at 0.2 fF/um
Cw_div_s4 div_s4 vss 0.2f $ 1 um at 0.2 fF/um

.ends release
