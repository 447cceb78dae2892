* VCO buffer duty cycle and tank load
.param freq=1e9 swing=0.3 common=0.75

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* tank stand-in
vtank_p tank_p 0 sin({common} {swing} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} 0 0 180)
rtank_p tank_p lp 250
rtank_n tank_n ln 250

* known capacitor on the same source, to check the admittance arithmetic
vcal tank_cal 0 sin({common} {swing} {freq} 0 0 0)
rcal tank_cal cal 250
xcal cal vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* buffer with its pins and the running dividers as loads
xbuffer lp ln clk_div clk_out clk_out_b vdd vss vco_buf
cout clk_out vss 50f
cout_b clk_out_b vss 50f
cw_clk_div clk_div vss 10f
xdiv5 clk_div vss div5_out vdd vss div5
xdiv8 div5_out vss div_out vdd vss div8
cpin div_out vss 32f

.control
set num_threads=1
save v(vdd) v(lp) v(ln) v(tank_p) v(tank_n) v(cal) v(tank_cal) v(clk_out) v(clk_out_b)
tran 5p 40n 0 10p
let half = v(vdd)[0]/2

* duty cycle over ten periods after the coupling settles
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

* fundamental admittance of each input over the last 20 periods
linearize v(lp) v(ln) v(tank_p) v(tank_n) v(cal) v(tank_cal)
let omega = 2*pi*1e9
let window = time ge 20n
let points = mean(window)*length(window)
let cosine = cos(omega*time)*window
let sine = sin(omega*time)*window
let current = (v(tank_p) - v(lp))/250
let vc = 2*mean(v(lp)*cosine)*length(time)/points
let vs = 2*mean(v(lp)*sine)*length(time)/points
let ic = 2*mean(current*cosine)*length(time)/points
let is = 2*mean(current*sine)*length(time)/points
let load_p_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
let current = (v(tank_n) - v(ln))/250
let vc = 2*mean(v(ln)*cosine)*length(time)/points
let vs = 2*mean(v(ln)*sine)*length(time)/points
let ic = 2*mean(current*cosine)*length(time)/points
let is = 2*mean(current*sine)*length(time)/points
let load_n_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
let current = (v(tank_cal) - v(cal))/250
let vc = 2*mean(v(cal)*cosine)*length(time)/points
let vs = 2*mean(v(cal)*sine)*length(time)/points
let ic = 2*mean(current*cosine)*length(time)/points
let is = 2*mean(current*sine)*length(time)/points
let cal_ff = 1e15*(ic*vs - is*vc)/(omega*(vc*vc + vs*vs))
echo "calibration capacitor reads $&cal_ff fF"

if (cal_ff lt 35) or (cal_ff gt 80)
  echo "error: the calibration capacitor reads wrong"
  quit 1
end
echo "tank_load_p_ff = $&load_p_ff"
echo "tank_load_n_ff = $&load_n_ff"
.endc
.end
