* tulsyn top level
.subckt tulsyn vdd vss ref_clk ibias en band0 band1 band2 test_en vtest lp ln clk_out clk_out_b div_out

* Reference and release
Xref_buf ref_clk ref vdd vss ref_buf
Xrelease ref en test_en rst_pfd rst_div vdd vss release

* Phase detector and pump
Xpfd ref div_out rst_pfd up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vcp ib_cp vdd vss cp
Xbias ibias en ib_cp ib_vco ib_ctrl vdd vss bias

* Filter and control buffer
Xloop_filter vcp vctrl test_en vtest vdd vss loop_filter
Xctrl_buf vctrl vtune vrep_lo vrep vrep_hi en ib_ctrl vdd vss ctrl_buf

* Oscillator and clock outputs
Xvco vtune vrep_lo vrep vrep_hi band0 band1 band2 en ib_vco lp ln vdd vss vco
Xvco_buf lp ln clk_div clk_out clk_out_b en vdd vss vco_buf

* Feedback divider
Xdiv5 clk_div rst_div div5_out vdd vss div5
Xdiv8 div5_out rst_div div_out vdd vss div8

* Estimated wire loads
* Metal 2 and 3 at about 0.1 fF/um over the routes of the floorplan sketch
Cw_ref ref vss 8f
Cw_rst_pfd rst_pfd vss 6f
Cw_rst_div rst_div vss 10f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vcp vcp vss 5f
Cw_vctrl vctrl vss 2f
Cw_vtune vtune vss 15f
Cw_vrep_lo vrep_lo vss 10f
Cw_vrep vrep vss 10f
Cw_vrep_hi vrep_hi vss 10f
Cw_lp lp vss 20f
Cw_ln ln vss 20f
Cw_clk_div clk_div vss 10f
Cw_div5_out div5_out vss 5f
Cw_div_out div_out vss 12f
Cw_ib_cp ib_cp vss 10f
Cw_ib_vco ib_vco vss 10f
Cw_ib_ctrl ib_ctrl vss 10f
.ends
