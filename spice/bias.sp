* Bias currents
.subckt bias ibias en ib_cp ib_vco ib_ctrl vdd vss

* Take the SoC current
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 200 um2 like the pump NMOS, sets Icp

* Copy it to each block
xcp cpsource ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ same as the diode, sets Icp
xvco vcosource ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ same as the diode for a 1:1 copy
xctrl ctrlsource ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ same as the diode for a 1:1 copy

* Cut the outputs when disabled
* The switches sit in the drains, so the diode and its gate line stay biased while en is low and the outputs start at once when en rises.
xcpenable ib_cp en cpsource vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV at 10 uA
xvcoenable ib_vco en vcosource vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV at 10 uA
xctrlenable ib_ctrl en ctrlsource vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV at 10 uA

* Park the outputs at vdd
* A cut output would float, so it is pulled to vdd, where the PMOS mirror of each block is off.
xcppark ib_cp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, only holds the node
xvcopark ib_vco en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, only holds the node
xctrlpark ib_ctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, only holds the node

.ends bias
