* UP cascode booster
.subckt cp_boost_up ref sense out pgate nbias vdd vss

* Compare x with its reference
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA from the 2 uA per square gate line
xinref folda ref tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gain at 2 uA
xinsense foldb sense tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gain at 2 uA

* Feed the folding nodes
xtopa folda pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA from the 1 uA per square gate line
xtopb foldb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA from the 1 uA per square gate line

* Fold down to the mirror
xcasa mirror casbias folda vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, 2 uA
xcasb out casbias foldb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, 2 uA
xcasdiode casbias casbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sits about 0.3 V below the cascodes
xcassink casbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA from the gate line

* Mirror to the output
xmirrora mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so that its pole stays far above the loop crossing
xmirrorb out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so that its pole stays far above the loop crossing

* Compensate the loop
xcompensation out vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop crossing well below the X node pole

.ends cp_boost_up
