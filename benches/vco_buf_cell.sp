* VCO buffer cell, duty cycle and tank load
.include $ROOT/spice/div5.sp
.include $ROOT/spice/div8.sp

* Drive of one tank node as the VCO runs it
* vco_start at tt in band 4 (the trimmed code) reads 0.42 V a side around 0.45 V. The load is a
* large-signal one and grows with the swing.
.param freq=1e9 swing=0.42 common=0.45

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Tank stand-in
vtank_p tank_p 0 sin({common} {swing} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} 0 0 180)
* The current is read by an ammeter, not from the few millivolts across the 250 Ohm.
rtank_p tank_p lp_r 250
vsense_p lp_r lp 0
rtank_n tank_n ln_r 250
vsense_n ln_r ln 0

* Known kit capacitor on the same source, read the same way and against an .ac reading of itself
vcal tank_cal 0 sin({common} {swing} {freq} 0 0 0) ac 1
rcal tank_cal cal_r 250
vsense_cal cal_r cal 0
xcal cal vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Buffer with its pins and the running dividers as loads
xbuffer lp ln clk_div clk_out clk_out_b vdd vdd vss vco_buf
cout clk_out vss 50f
cout_b clk_out_b vss 50f
cw_clk_div clk_div vss 10f
xdiv5 clk_div vss div5_out vdd vss div5
xdiv8 div5_out vss div_out vdd vss div8
cpin div_out vss 32f

.control
set num_threads=1
save v(vdd) v(lp) v(ln) v(cal) v(clk_out) v(clk_out_b) i(vsense_p) i(vsense_n) i(vsense_cal) i(vcal)

* Drive the buffer for 40 ns
tran 5p 40n 0 10p
let half = v(vdd)[0]/2

* Measure the duty cycle over ten periods after the coupling settles
meas tran rise_p when v(clk_out)=$&half rise=1 td=28n
meas tran fall_p when v(clk_out)=$&half fall=1 td=$&rise_p
meas tran next_p when v(clk_out)=$&half rise=11 td=28n
meas tran rise_n when v(clk_out_b)=$&half rise=1 td=28n
meas tran fall_n when v(clk_out_b)=$&half fall=1 td=$&rise_n
meas tran next_n when v(clk_out_b)=$&half rise=11 td=28n

let duty_p = 100*(fall_p - rise_p)/((next_p - rise_p)/10)
let duty_n = 100*(fall_n - rise_n)/((next_n - rise_n)/10)
let period_ps = 1e12*(next_p - rise_p)/10
echo "clk_out period $&period_ps ps"
if abs(period_ps - 1000) gt 5
  echo "error: the clock period reads wrong"
  quit 1
end
echo "clk_out_duty_pct = $&duty_p"
echo "clk_out_b_duty_pct = $&duty_n"

* Find the fundamental admittance of each input over the last 20 periods
linearize v(lp) v(ln) v(cal) i(vsense_p) i(vsense_n) i(vsense_cal)
let omega = 2*pi*1e9
let window = time ge 20n
let points = mean(window)*length(window)
let cosine = cos(omega*time)*window
let sine = sin(omega*time)*window
let vc = 2*mean(v(lp)*cosine)*length(time)/points
let vs = 2*mean(v(lp)*sine)*length(time)/points
let ic = 2*mean(i(vsense_p)*cosine)*length(time)/points
let is = 2*mean(i(vsense_p)*sine)*length(time)/points
let load_p_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
let vc = 2*mean(v(ln)*cosine)*length(time)/points
let vs = 2*mean(v(ln)*sine)*length(time)/points
let ic = 2*mean(i(vsense_n)*cosine)*length(time)/points
let is = 2*mean(i(vsense_n)*sine)*length(time)/points
let load_n_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
let vc = 2*mean(v(cal)*cosine)*length(time)/points
let vs = 2*mean(v(cal)*sine)*length(time)/points
let ic = 2*mean(i(vsense_cal)*cosine)*length(time)/points
let is = 2*mean(i(vsense_cal)*sine)*length(time)/points
let cal_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
set cal_tran = "$&cal_ff"
set load_p = "$&load_p_ff"
set load_n = "$&load_n_ff"

* Check the transient reading against the kit capacitor at 1 GHz
* The small-signal reading of the same capacitor must agree within 2 %.
ac lin 1 1e9 1e9
let cal_kit_ff = 1e15*imag(-i(vcal))/(2*pi*1e9)
let cal_ff = $cal_tran
let load_p_ff = $load_p
let load_n_ff = $load_n
echo "calibration capacitor reads $&cal_ff fF, the kit's model $&cal_kit_ff fF"
if abs(cal_ff/cal_kit_ff - 1) gt 0.02
  echo "error: the calibration capacitor reads wrong"
  quit 1
end
echo "tank_load_p_ff = $&load_p_ff"
echo "tank_load_n_ff = $&load_n_ff"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
