* PFD into the drawn pump: reference and divider stand-in, reset, detector, pump and fine steps
* Parameters: offset (ps, divider late is positive), edge, fine, last_ref, last_div and vhold,
* the pump's output voltage. The deck includes parts/loaded_bias.sp before this part.

* Reference through its source impedance, rising at 10, 50, 90, 130 (measured) and 170 ns (held)
* The edges are listed so that the last one of either input can be left out.
vref ref_src 0 pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0
+ 50n 0 {50n+edge} {vdd} 70n {vdd} {70n+edge} 0
+ 90n 0 {90n+edge} {vdd} 110n {vdd} {110n+edge} 0
+ 130n 0 {130n+edge} {vdd} 150n {vdd} {150n+edge} 0
+ 170n 0 {170n+edge} {vdd*last_ref})
rref ref_src ref_clk 1k
xref_buf ref_clk ref vdd vss ref_buf
cw_ref ref vss 8f

* Divider output stand-in, driven like the reference
vdiv div_src 0 pwl(0 0 {10n+offset*1p} 0 {10n+edge+offset*1p} {vdd} {30n+offset*1p} {vdd} {30n+edge+offset*1p} 0
+ {50n+offset*1p} 0 {50n+edge+offset*1p} {vdd} {70n+offset*1p} {vdd} {70n+edge+offset*1p} 0
+ {90n+offset*1p} 0 {90n+edge+offset*1p} {vdd} {110n+offset*1p} {vdd} {110n+edge+offset*1p} 0
+ {130n+offset*1p} 0 {130n+edge+offset*1p} {vdd} {150n+offset*1p} {vdd} {150n+edge+offset*1p} 0
+ {170n+offset*1p} 0 {170n+edge+offset*1p} {vdd*last_div})
rdiv div_src div_clk 1k
xdiv_drive div_clk div_out vdd vss ref_buf
* Load both PFD inputs alike, so that the offset is the PFD's and the pump's own. In the macro
* div_out also carries its pin, which only shifts the locked phase.
cw_div div_out vss 8f

* Reset held at power-up, then released for good
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
xmp_rst rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_rst rst rst_src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_rst rst vss 6f

* Detector and pump, the pump's output held at vhold by the ammeter vout
xpfd ref div_out rst up upb dn dnb vdd vss pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
xcp up upb dn dnb out ib_cp vdd vss cp
vout out 0 {vhold}

* Limit the time step near the edges of cycles 3 and 4
* Each source gives a breakpoint every {fine} ps for 3 ns, off the whole picoseconds of the input
* edges, and no corner of one pulse meets the next pulse's start.
vtick3 tick3 0 pulse(0 1m 89.8003n {fine*1p} {fine*1p} {fine*1p} {4*fine*1p} {750/fine})
rtick3 tick3 0 1meg
vtick4 tick4 0 pulse(0 1m 129.8003n {fine*1p} {fine*1p} {fine*1p} {4*fine*1p} {750/fine})
rtick4 tick4 0 1meg
