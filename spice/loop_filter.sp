* Loop filter
.subckt loop_filter vcp vctrl test_en vtest vdd vss

* Integrate the pump current
* Sized for 60 deg at 1.05 MHz at tt from the measured Icp (99.7 uA) and Kvco at the locked voltage (93.0 MHz/V, band 4), with the third pole, the control buffer's pole and the test gate's junction counted. Those three cost about 2 deg, so C2/C1 is 20 and the zero sits at 236 kHz.
* The test gate adds about 0.25 pF of junction to this node.
xc1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=22.95 l=22.95 $ 1.07 pF, 1.32 pF with the test gate

* Add the zero
xr2 vcp zero vss sky130_fd_pr__res_high_po w=0.69 l=65.73 $ 31.6 kOhm
xc2a zero vss sky130_fd_pr__cap_mim_m3_1 w=72.9 l=72.9 $ half of 21.4 pF
xc2b zero vss sky130_fd_pr__cap_mim_m3_1 w=72.9 l=72.9 $ half of 21.4 pF

* Add the third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=0.69 l=55.94 $ 27 kOhm, pole near 90 MHz, so it costs under 1 deg at the crossover
* The control buffer's input adds about 13 fF to this node (ctrl_buf bench, tt).
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* Pass vtest in test mode
xtestn vcp test_en vtest vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 $ under 5 mV from the 28 uA that starts charging C2 at vdd/2, ss, -40 C, with margin
xtestp vcp test_enb vtest vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ helps near the top of the range
xinvn test_enb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates only
xinvp test_enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two gates only

.ends loop_filter
