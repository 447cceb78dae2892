* Loop filter
.subckt loop_filter vcp vctrl test_en vtest vdd vss

* Integrate the pump current
* The test gate adds about 0.15 pF of junction to this node.
xc1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ 1.55 pF, 1.7 pF with the test gate

* Add the zero
xr2 vcp zero vss sky130_fd_pr__res_high_po w=0.69 l=56 $ 27 kOhm
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=104.7 l=104.7 $ 22 pF

* Add the third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=0.69 l=113 $ 54 kOhm
* The follower input adds about 30 fF to this node.
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* Pass vtest in test mode
xtestn vcp test_en vtest vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ under 5 mV from the C2 charging current at vdd/2, ss, -40 C
xtestp vcp test_enb vtest vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helps near the top of the range
xinvn test_enb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates only
xinvp test_enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two gates only

.ends loop_filter
