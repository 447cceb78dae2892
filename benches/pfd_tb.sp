* PFD reset pulse into the charge pump
.param offset=0.1 period=40
.param edge=1n

* Supplies and pump bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ib 0 10u

* Reference through its source impedance
vref ref_src 0 pulse(0 {vdd} 10n {edge} {edge} {period/2*1n} {period*1n})
rref ref_src ref_clk 1k
xref_buf ref_clk ref vdd vss ref_buf
cw_ref ref vss 8f

* Divider output stand-in, a copy of div8's output stage size
vdiv div_src 0 pulse(0 {vdd} {10n+offset*1n} {edge} {edge} {period/2*1n} {period*1n})
rdiv div_src div_clk 1k
xdiv_drive div_clk div_out vdd vss ref_buf
cw_div div_out vss 12f
cpin div_out vss 20f

* Reset held at power-up, released, then asserted again for the hold check
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd} 70n {vdd} 71n 0)
xmp_rst rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_rst rst rst_src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_rst rst vss 6f

* Detector, pump and filter held at mid-rail by the test gate
xpfd ref div_out rst up upb dn dnb vdd vss pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
xcp up upb dn dnb vcp ib vdd vss cp
vtest_en test_en 0 {vdd}
vtest vtest 0 {vdd/2}
xfilter vcp vctrl test_en vtest vdd vss loop_filter

.control
set num_threads=1
save v(up) v(dn) v(rst) v(vdd)

* Run two reference cycles, then hold the reset
tran 2p 100n 0 20p

* Find the second cycle's edges
let half = v(vdd)[0]/2
meas tran up_rise when v(up)=$&half rise=1 td=45n
meas tran dn_rise when v(dn)=$&half rise=1 td=45n
meas tran up_fall when v(up)=$&half fall=1 td=45n
meas tran dn_fall when v(dn)=$&half fall=1 td=45n
meas tran up_held max v(up) from=75n to=100n
meas tran dn_held max v(dn) from=75n to=100n

* Report the both-high width and the reset hold
let found = (up_rise gt 45n) and (dn_rise gt 45n) and (up_fall gt up_rise) and (dn_fall gt dn_rise) and (up_fall lt 70n) and (dn_fall lt 70n)
if found
  let start = up_rise
  if dn_rise gt up_rise
    let start = dn_rise
  end
  let stop = up_fall
  if dn_fall lt up_fall
    let stop = dn_fall
  end
  let reset_pulse_ps = (stop - start)*1e12
  echo "reset_pulse_ps = $&reset_pulse_ps"
else
  echo "error: the second cycle's UP or DN edge was not found"
end
let held_max_v = up_held
if dn_held gt up_held
  let held_max_v = dn_held
end
echo "reset_held_max_v = $&held_max_v"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
