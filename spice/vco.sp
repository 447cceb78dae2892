* LC oscillator
.subckt vco vtune vrep b0 b1 b2 en ib lp ln vdd vss

* Mirror the bias into the tail
xmp_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1/180 of the tail, which loses 15% to its low drain voltage
xmp_tail top ib vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=16 ad=21.75 as=24.47 pd=154.64 ps=173.97 $ 1.5 mA at 0.25 V overdrive, short so that 10 uA charges its gate in 20 ns

* Turn the tail off
xmp_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the mirror gate at vdd

* Cancel the tank loss
xmp_pair_p lp ln top vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 2x the NMOS, about 8 mS at 0.75 mA
xmp_pair_n ln lp top vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ same as the p side
xmn_pair_p lp ln vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 10 mS at 0.75 mA, with the PMOS a loop gain of 3 at code 0
xmn_pair_n ln lp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the p side

* Centre the bands on 1 GHz
xcap_fixed lp ln sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF differential centres code 3 on 1 GHz

* Tune from vtune
xcap_couple_p lp var_p sky130_fd_pr__cap_mim_m3_1 w=75 l=75 $ 11 pF, 5x the varactor's accumulated C
xcap_couple_n ln var_n sky130_fd_pr__cap_mim_m3_1 w=75 l=75 $ same as the p side
xres_gate_p var_p vrep vss sky130_fd_pr__res_high_po w=0.35 l=4.2 $ 4 kOhm, 50 ns with the coupling cap for start-up, 7% of the tank loss
xres_gate_n var_n vrep vss sky130_fd_pr__res_high_po w=0.35 l=4.2 $ same as the p side
* Repeat each varactor eight times, because the model's body resistance does not scale with width and one wide device has a Q of 7.
xmp_var_p0 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ 1/8 of 2.2 pF accumulated for 100 MHz/V
xmp_var_p1 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p2 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p3 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p4 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p5 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p6 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_p7 vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_n0 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n1 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n2 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n3 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n4 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n5 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n6 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side
xmp_var_n7 vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the p side

* Invert the band bits
xmn_inv0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive
xmn_inv1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive
xmn_inv2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive

* Switch the band capacitors
* A set bit opens its switch and removes its capacitor pair, so the code raises the frequency.
* The open switch's nodes are pulled up to the bit through resistors to keep its junctions reverse biased.
xcap_bank0_p lp bank0_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, a 3% step
xcap_bank0_n ln bank0_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same as the p side
xmn_bank0 bank0_p bb0 bank0_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 12 Ohm on keeps the bank's Q near 60
xres_bank0_p bank0_p b0 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kOhm, far above the capacitor's reactance
xres_bank0_n bank0_n b0 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ same as the p side
xcap_bank1_p lp bank1_p sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 2x bit 0
xcap_bank1_n ln bank1_n sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ same as the p side
xmn_bank1 bank1_p bb1 bank1_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ 2x bit 0
xres_bank1_p bank1_p b1 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ as bit 0
xres_bank1_n bank1_n b1 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ as bit 0
xcap_bank2_p lp bank2_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4x bit 0
xcap_bank2_n ln bank2_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as the p side
xmn_bank2 bank2_p bb2 bank2_n vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42 $ 4x bit 0
xres_bank2_p bank2_p b2 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ as bit 0
xres_bank2_n bank2_n b2 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ as bit 0

.ends vco
