* Reference input buffer
.subckt ref_buf in out vdd vss

* switch with hysteresis
xmp_in_outer upper in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS stack for a centred band
xmp_in_inner switched in upper vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS stack for a centred band
xmn_in_inner switched in lower vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the edge into the output stage
xmn_in_outer lower in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the edge into the output stage
xmp_feedback upper switched vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the input PMOS, about 0.2 V of hysteresis
xmn_feedback lower switched vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the input NMOS, about 0.2 V of hysteresis

* drive the PFD and the release clocks
xmp_out out switched vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 20 fF of clock gates in 60 ps
xmn_out out switched vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the PMOS

.ends ref_buf
