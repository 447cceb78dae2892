* VCO output buffer
.subckt vco_buf lp ln clk_div clk_out clk_out_b en vdd vss

* Couple the tank nodes
xcap_p lp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 8x the input stage so the tank sees about 9 fF
xcap_n ln gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ same as the p side

* Bias each input stage at its own trip point
xbias_p gate_p amp_p vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 61 kOhm at tt and 27 C in the combined models (64 kOhm as drawn in four segments), corner 36 MHz with the coupling cap
xbias_n gate_n amp_n vss sky130_fd_pr__res_high_po w=0.35 l=60 $ same as the p side

* Amplify the coupled swing
xmn_amp_p amp_p gate_p foot_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gain at 1 GHz into the squarer and the drawn wiring for about 120 uA of class-A current
xmp_amp_p amp_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x the NMOS puts the trip point near mid-rail
xmn_amp_n amp_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the p side
xmp_amp_n amp_n gate_n head_n vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as the p side

* Cut the class-A current while disabled
* The p side loses its NMOS and the n side its PMOS, so sq_p rests low and sq_n high,
* as the antiphase lock stage holds them; cutting the same device on both sides would
* set the squarers against the lock stage and draw current.
xmn_foot_p foot_p en vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 5x the amplifier NMOS, under 20 mV of drop at the class-A current
xmp_head_n head_n en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 5x the amplifier PMOS, as the p side's footer
xmn_en_b en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xmp_en_b en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS

* Square up both sides
xmn_sq_p sq_p amp_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the input stage at its ratio, so its trip point tracks the bias and it overturns the lock stage at the weakest swing with the drawn wiring
xmp_sq_p sq_p amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x the NMOS, as in the input stage
xmn_sq_n sq_n amp_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the p side
xmp_sq_n sq_n amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as the p side

* Lock the two sides in antiphase
xmn_lock_p sq_n sq_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the squarer, pulls the edges together without latching
xmp_lock_p sq_n sq_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the squarer
xmn_lock_n sq_p sq_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the p side
xmp_lock_n sq_p sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the p side

* Drive clk_out and clk_out_b
xmn_pre_p pre_p sq_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper of 3 into the output driver
xmp_pre_p pre_p sq_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x the NMOS for equal edges
xmn_out_p clk_out pre_p vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ 50 fF load in about 60 ps
xmp_out_p clk_out pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ 2x the NMOS for equal edges
xmn_pre_n pre_n sq_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the p side
xmp_pre_n pre_n sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as the p side
xmn_out_n clk_out_b pre_n vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ same as the p side
xmp_out_n clk_out_b pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ same as the p side

* Balance the divider's load on sq_n
xmn_dummy dummy sq_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider's first inverter
xmp_dummy dummy sq_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the divider's first inverter

* Drive the divider
xmn_div_pre div_pre sq_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on sq_n keeps the two sides balanced
xmp_div_pre div_pre sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS
xmn_div clk_div div_pre vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ drives the TSPC clock gates of div5, about 20 fF
xmp_div clk_div div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 2x the NMOS

* Load the inner nets with estimated wiring
* The macro's benches simulate these estimates until the drawn cell's extraction replaces them,
* and the cell's own sign-off compares its layout with this file less these capacitors (make layout).
* The p side is one row pair behind its coupling capacitor and folded bias resistor, and the
* n side mirrors it below, about 30 by 16 um. The lock stage ties sq_p and sq_n across the two
* halves, and the dummy and the divider's driver sit at the same place on each side. The ports
* carry their wiring at the top level.
* Routes are metal 1 at 0.2 fF/um, the mean of a minimum track with a neighbour at minimum
* spacing on one side and on both (0.16 and 0.23 fF/um, the neighbour taken as ground, in
* Magic's extraction with the kit's sky130A tech file).
Cw_gate_p gate_p vss 1f $ 5 um at 0.2 fF/um
Cw_gate_n gate_n vss 1f $ 5 um at 0.2 fF/um
Cw_amp_p amp_p vss 1.6f $ 8 um at 0.2 fF/um
Cw_amp_n amp_n vss 1.6f $ 8 um at 0.2 fF/um
Cw_foot_p foot_p vss 0.4f $ 2 um at 0.2 fF/um
Cw_head_n head_n vss 0.4f $ 2 um at 0.2 fF/um
Cw_en_b en_b vss 0.6f $ 3 um at 0.2 fF/um
Cw_sq_p sq_p vss 2f $ 10 um at 0.2 fF/um
Cw_sq_n sq_n vss 2f $ 10 um at 0.2 fF/um
Cw_pre_p pre_p vss 0.8f $ 4 um at 0.2 fF/um
Cw_pre_n pre_n vss 0.8f $ 4 um at 0.2 fF/um
Cw_dummy dummy vss 0.4f $ 2 um at 0.2 fF/um
Cw_div_pre div_pre vss 0.6f $ 3 um at 0.2 fF/um

.ends vco_buf
