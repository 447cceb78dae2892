* Charge pump DN leg
.subckt cp_leg_dn ngate cascode y out dummy dn dnb vdd vss

* Mirror the reference, four units
xsource1 y ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a quarter of the 400 um2 mirror area
xsource2 y ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a quarter of the 400 um2 mirror area
xsource3 y ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a quarter of the 400 um2 mirror area
xsource4 y ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a quarter of the 400 um2 mirror area

* Cascode the source
xcascode steer cascode y vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.12 V of saturation at 100 uA

* Steer to output or dummy
xoutn steer dn out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes the low end of the control range
xoutp steer dnb out vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ passes the high end, under 50 mV at 100 uA with its pair
xdummyn steer dnb dummy vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the output switch for equal steering
xdummyp steer dn dummy vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the output switch for equal steering

.ends cp_leg_dn
