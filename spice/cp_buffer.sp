* Dummy node buffer
.subckt cp_buffer inp inn out pgate vdd vss

* Bias the NMOS tail
* The tail has its own diode at its own length, because a 1 um NMOS copied from the 4 um gate line loses half its current at ss and -40 C, and a 4 um tail would load that line with 10 pF.
xnreference ndiode pgate vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 15 uA, same length as the 1 uA per square gate line
xndiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a tenth of the tail

* Follow in the upper half
xntail ntail ndiode vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 150 uA, enough to sink a whole UP current alone near 1.2 V
xninp nmirror inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold for the 0.5 V end
xninn out inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold for the 0.5 V end
xnloada nmirror nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low threshold keeps the input pair saturated at 1.2 V, short for a high mirror pole
xnloadb out nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low threshold keeps the input pair saturated at 1.2 V, short for a high mirror pole

* Follow in the lower half
xptail ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ about 130 uA, enough to source a whole DN current alone near 0.5 V
xpinp pmirror inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low threshold, well on its source
xpinn out inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low threshold, well on its source
xploada pmirror pmirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ short for a high mirror pole
xploadb out pmirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ short for a high mirror pole

.ends cp_buffer
