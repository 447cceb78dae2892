* DN cascode booster
.subckt cp_boost_dn ref sense out pgate vdd vss

* Compare y with its reference
xtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA from the 1 uA per square gate line
xinref mirror ref tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gain at 4 uA
xinsense out sense tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gain at 4 uA

* Mirror to the output
xmirrora mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so that its pole stays far above the loop crossing
xmirrorb out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so that its pole stays far above the loop crossing

* Compensate the loop
xcompensation out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop crossing well below the Y node pole

.ends cp_boost_dn
