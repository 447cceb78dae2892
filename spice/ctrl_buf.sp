* Control follower
.subckt ctrl_buf vctrl vtune vrep en ib vdd vss

* Mirror the bias
xmp_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in, long for a steady mirror

* Cut the current
xmp_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the mirror gate at vdd

* Follow vctrl
xmp_source vtune ib vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 14x the diode, 140 uA for 50 MHz into the accumulated varactors
xmp_follow vss vctrl vtune vtune sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=10 ad=15.225 as=18.27 pd=107.9 ps=129.48 $ 2 mS into the varactors, low Vt to reach vctrl = 1.2 V

* Set the reference
xmp_reference reference ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the reference resistor
xres_reference reference vss vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 105 kOhm, about 1.05 V, the varactors' steepest point at vctrl = 0.9 V

* Replica of the follower
* The replica runs at the follower's current density, so vrep - vtune is the reference minus vctrl.
xmp_replica_source vrep ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/14 of the follower's source
xmp_replica vss reference vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1/14 of the follower

.ends ctrl_buf
