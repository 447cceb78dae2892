* Dummy node buffer
.subckt cp_buffer inp inn out pgate nbias vdd vss

* Follow in the upper half
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA from the 2 uA per square gate line
xninp nmirror inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for the 0.5 V end
xninn out inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold for the 0.5 V end
xnloada nmirror nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold keeps the input pair saturated at 1.2 V
xnloadb out nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold keeps the input pair saturated at 1.2 V

* Follow in the lower half
xptail ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA from the 1 uA per square gate line
xpinp pmirror inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold, well on its source
xpinn out inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold, well on its source
xploada pmirror pmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ moderate inversion at 10 uA
xploadb out pmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ moderate inversion at 10 uA

.ends cp_buffer
