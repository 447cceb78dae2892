* Charge pump UP leg
.subckt cp_leg_up pgate cascode x out dummy up upb vdd vss

* Mirror the reference, two units
xsource1 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ half of the 400 um2 mirror area
xsource2 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ half of the 400 um2 mirror area

* Cascode the source
xcascode steer cascode x vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 0.15 V of saturation at 100 uA

* Steer to output or dummy
xoutn steer up out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes the low end of the control range
xoutp steer upb out vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ passes the high end, under 50 mV at 100 uA with its pair
xdummyn steer upb dummy vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the output switch for equal steering
xdummyp steer up dummy vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the output switch for equal steering

.ends cp_leg_up
