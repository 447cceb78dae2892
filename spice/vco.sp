* LC oscillator
.subckt vco vtune vrep_lo vrep vrep_hi b0 b1 b2 en ib lp ln vdd vss

* Mirror the bias into the tail
xmp_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.25 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ 1/210 of the tail, which loses about a third to its low drain voltage, for 1.5 mA at tt
xmp_tail top ib vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=29 as=31.9 pd=210.9 ps=232 $ wide for about 0.2 V of saturation at 1.5 mA, short so that 10 uA charges its gate in 30 ns

* Turn the tail off
xmp_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the mirror gate at vdd

* Cancel the tank loss
* Both pairs are low-threshold and the PMOS wells sit on their sources, so the NMOS Vgs plus the PMOS Vsg stays near 1.45 V at ss, 1.71 V, -40 C and leaves the tail saturated.
xmp_pair_p lp ln top top sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=210.9 ps=232 $ about 5 mS at 0.75 mA, the shortest low-threshold PMOS
xmp_pair_n ln lp top top sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=210.9 ps=232 $ same as the p side
xmn_pair_p lp ln vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ about 10 mS at 0.75 mA, with the PMOS a loop gain of 3 at code 0
xmn_pair_n ln lp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ same as the p side

* Centre the bands on 1 GHz
* A MIM's bottom plate carries a parasitic to the substrate that its top plate does not, so the fixed
* capacitor is two halves of opposite orientation and lp and ln each carry one bottom plate.
xcap_fixed_p lp ln sky130_fd_pr__cap_mim_m3_1 w=25 l=12.5 $ half of 1.25 pF differential, which puts 1 GHz between codes 3 and 4; top plate on lp, bottom plate on ln
xcap_fixed_n ln lp sky130_fd_pr__cap_mim_m3_1 w=25 l=12.5 $ the other half, top plate on ln, bottom plate on lp

* Tune from vtune
* The varactors are in three groups whose gate biases (vrep_lo, vrep and vrep_hi from ctrl_buf's replicas) sit about 0.33 V apart. Their steep regions then lie side by side across 0.5 to 1.2 V, so Kvco stays near flat across the window.
* Each group couples to the tank through its own capacitor of 5x its accumulated C and takes its gate bias through its own resistor.
* Only the well is tuned. Source and drain sit on vss, so the holes that an inversion layer needs are drained away and the capacitance keeps falling as vtune rises to vdd. With source and drain on vtune the swing's troughs invert above vtune = 1.5 V and the frequency turns down.
* Repeat each varactor, because the model's body resistance does not scale with width and one wide device has a Q of 7.
* Group lo: lowest bias, steep near vtune = 0.5 V
* The kit's MIM generator draws at most 30 by 30 um, so each 4 pF coupling capacitor is four units.
* Their bottom plates face the varactors, because a bottom plate's parasitic on the tank side would lower the band frequencies, and on the varactor side it only lowers Kvco a little.
xcap_couple_lo_p0 lp var_lo_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF, a quarter of 4 pF, 5x the group's accumulated C in all; top plate on lp, bottom plate on the varactor gates
xcap_couple_lo_p1 lp var_lo_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_lo_p2 lp var_lo_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_lo_p3 lp var_lo_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_lo_p var_lo_p vrep_lo vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kOhm, 50 ns with the group's capacitance; the three groups put 3.3 kOhm a side across the tank, about 7% of its loss
xmp_var_lo_p0 vss var_lo_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ 1/9 of the side's varactor, 9 in all for about 100 MHz/V at 1 GHz
xmp_var_lo_p1 vss var_lo_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_lo_p2 vss var_lo_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xcap_couple_lo_n0 ln var_lo_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ same as the p side, top plate on ln
xcap_couple_lo_n1 ln var_lo_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_lo_n2 ln var_lo_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_lo_n3 ln var_lo_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_lo_n var_lo_n vrep_lo vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ same as the p side
xmp_var_lo_n0 vss var_lo_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_lo_n1 vss var_lo_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_lo_n2 vss var_lo_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first

* Group mid: steep near vtune = 0.85 V
xcap_couple_mid_p0 lp var_mid_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF, a quarter of 4 pF, 5x the group's accumulated C in all; top plate on lp, bottom plate on the varactor gates
xcap_couple_mid_p1 lp var_mid_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_mid_p2 lp var_mid_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_mid_p3 lp var_mid_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_mid_p var_mid_p vrep vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kOhm, 50 ns with the group's capacitance; the three groups put 3.3 kOhm a side across the tank, about 7% of its loss
xmp_var_mid_p0 vss var_mid_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_mid_p1 vss var_mid_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_mid_p2 vss var_mid_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xcap_couple_mid_n0 ln var_mid_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ same as the p side, top plate on ln
xcap_couple_mid_n1 ln var_mid_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_mid_n2 ln var_mid_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_mid_n3 ln var_mid_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_mid_n var_mid_n vrep vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ same as the p side
xmp_var_mid_n0 vss var_mid_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_mid_n1 vss var_mid_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_mid_n2 vss var_mid_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first

* Group hi: highest bias, steep near vtune = 1.2 V
xcap_couple_hi_p0 lp var_hi_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF, a quarter of 4 pF, 5x the group's accumulated C in all; top plate on lp, bottom plate on the varactor gates
xcap_couple_hi_p1 lp var_hi_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_hi_p2 lp var_hi_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_hi_p3 lp var_hi_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_hi_p var_hi_p vrep_hi vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kOhm, 50 ns with the group's capacitance; the three groups put 3.3 kOhm a side across the tank, about 7% of its loss
xmp_var_hi_p0 vss var_hi_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_hi_p1 vss var_hi_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_hi_p2 vss var_hi_p vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xcap_couple_hi_n0 ln var_hi_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ same as the p side, top plate on ln
xcap_couple_hi_n1 ln var_hi_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_hi_n2 ln var_hi_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xcap_couple_hi_n3 ln var_hi_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ as the first
xres_gate_hi_n var_hi_n vrep_hi vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ same as the p side
xmp_var_hi_n0 vss var_hi_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_hi_n1 vss var_hi_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first
xmp_var_hi_n2 vss var_hi_n vss vtune sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 $ as the first

* Invert the band bits
xmn_inv0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive
xmn_inv1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive
xmn_inv2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive
xmp_inv2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive

* Switch the band capacitors
* A set bit opens its switch and removes its capacitor pair, so the code raises the frequency.
* The open switch's nodes are pulled up to the bit through resistors to keep its junctions reverse biased. Each resistor scales against its capacitor, so every bit settles in about 40 ns after its switch opens; a closed switch shorts its resistors, so they load the tank only in the upper bands.
* Each bank capacitor's bottom plate faces its switch, where a closed switch holds it near AC ground, so its parasitic stays off the tank.
xcap_bank0_p lp bank0_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, a 3% step; top plate on lp, bottom plate on the switch
xcap_bank0_n ln bank0_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same as the p side, top plate on ln
xmn_bank0 bank0_p bb0 bank0_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 12 Ohm on keeps the bank's Q near 60
xres_bank0_p bank0_p b0 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kOhm, far above the capacitor's reactance; with 0.45 pF it biases an opened switch in 9 ns
xres_bank0_n bank0_n b0 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ same as the p side
xcap_bank1_p lp bank1_p sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ top plate on lp, 2x bit 0
xcap_bank1_n ln bank1_n sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ same as the p side, top plate on ln
xmn_bank1 bank1_p bb1 bank1_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ 2x bit 0
xres_bank1_p bank1_p b1 vss sky130_fd_pr__res_high_po w=0.35 l=11 $ 10 kOhm, half of bit 0's for the same 9 ns with twice the capacitor
xres_bank1_n bank1_n b1 vss sky130_fd_pr__res_high_po w=0.35 l=11 $ same as the p side
xcap_bank2_p lp bank2_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ top plate on lp, 4x bit 0
xcap_bank2_n ln bank2_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as the p side, top plate on ln
xmn_bank2 bank2_p bb2 bank2_n vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42 $ 4x bit 0
xres_bank2_p bank2_p b2 vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ 5 kOhm, a quarter of bit 0's for the same 9 ns with four times the capacitor
xres_bank2_n bank2_n b2 vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ same as the p side

.ends vco
