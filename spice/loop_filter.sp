* Loop filter
.subckt loop_filter vcp vctrl test_en vtest vdd vss

* Integrate the pump current
* The plan's values (C1 1.7 pF, R2 27 kOhm, C2 22 pF) are for 100 MHz/V. The measured Kvco at the locked voltage of the typical part is 89.3 MHz/V (loop bench, tt), so the capacitors are scaled by 0.893 and R2 by 1/0.893, which keeps the loop's gain and zero where the plan put them.
* The test gate adds about 0.15 pF of junction to this node.
xc1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9 $ 1.37 pF, 1.52 pF with the test gate

* Add the zero
xr2 vcp zero vss sky130_fd_pr__res_high_po w=0.69 l=62.7 $ 30.2 kOhm
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=98.9 l=98.9 $ 19.6 pF

* Add the third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=0.69 l=113 $ 54 kOhm
* The control buffer's input adds about 13 fF to this node (ctrl_buf bench, tt).
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* Pass vtest in test mode
xtestn vcp test_en vtest vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ under 5 mV from the C2 charging current at vdd/2, ss, -40 C
xtestp vcp test_enb vtest vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helps near the top of the range
xinvn test_enb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates only
xinvp test_enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two gates only

.ends loop_filter
