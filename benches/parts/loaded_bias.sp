* Bias block with its other outputs loaded
* The deck that includes it supplies vdd, vss and the current into ibias, and uses ib_cp. The
* VCO's and the control buffer's outputs run into PMOS diodes.
xbias ibias vdd ib_cp ib_vco ib_ctrl vdd vss bias
xvcoload ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctrlload ib_ctrl ib_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
