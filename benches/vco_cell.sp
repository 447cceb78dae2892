* VCO core alone in band 4
* Gate biases as ctrl_buf sets them at tt with vctrl = 0.8527 V, where vtune is 0.850 V (an
* operating point of spice/ctrl_buf.sp alone at tt).
.param tune=0.85 bias_lo=0.8273 bias_mid=1.1384 bias_hi=1.4568

* Supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ib 0 10u
ven en 0 {vdd}

* Band 4 and the tuning inputs
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vtune vtune 0 {tune}
vrep_lo vrep_lo 0 {bias_lo}
vrep vrep 0 {bias_mid}
vrep_hi vrep_hi 0 {bias_hi}

* Core, tank wiring and coil
xvco vtune vrep_lo vrep vrep_hi b0 b1 b2 en ib lp ln vdd vss vco
xwire lp ln lp_coil ln_coil tank_wire
xcoil lp_coil ln_coil coil

* vco_buf's input load at tt (benches/vco_buf_tb.sp, tank_load_p_ff and tank_load_n_ff)
cbuffer_p lp vss 2.8f
cbuffer_n ln vss 2.8f

* Probes for the tank's capacitance
* They hang on 1 GOhm while the core runs and are switched to 1 mOhm for the AC readings.
rprobe_p lp probe_p 1g
rprobe_n ln probe_n 1g
vprobe_p probe_p 0 dc 0.45 ac 1
vprobe_n probe_n 0 dc 0.45 ac 0

.include ../spice/tank_wire.sp
.include ../spice/coil.sp

* Kick the tank at the start
ikick 0 lp pulse(0 1m 0 100p 100p 500p 1)

.control
set num_threads=1
save v(lp) v(ln) i(vprobe_p) i(vprobe_n)

* Run the core and time ten periods
echo "vco_cell: running band 4 at vtune = 0.85 V"
tran 5p 45n 0 5p
let swing = v(lp)-v(ln)
let first = 0
let last = 0
meas tran first when swing=0 rise=1 from=28n
meas tran last when swing=0 rise=11 from=28n
if first <= 0 | last <= first
  echo "vco_cell: the core did not oscillate"
  quit 1
end
let f_band4_mhz = 10/(last-first)/1e6
let common = 0
meas tran common avg v(lp) from=$&first to=$&last
echo "f_band4_mhz = $&f_band4_mhz"
echo "tank_common_v = $&common"
set frequency = "$&f_band4_mhz"
set level = "$&common"
destroy all

* Read the coil and the wiring before the coil is opened
let coil_l = @l.xcoil.lcoil[inductance] + @l.xwire.lwire_p[inductance] + @l.xwire.lwire_n[inductance]
let coil_r = @r.xcoil.rcoil[resistance] + @r.xwire.rwire_p[resistance] + @r.xwire.rwire_n[resistance]
set series_l = "$&coil_l"
set series_r = "$&coil_r"

* Hold the tank nodes at the common level with the tail off
echo "vco_cell: reading the tank's capacitance at 1 GHz"
alter ven dc = 0
alter l.xcoil.lcoil = 1
alter rprobe_p = 1m
alter rprobe_n = 1m
alter vprobe_p dc = $level
alter vprobe_n dc = $level
ac lin 1 1e9 1e9
let omega = 2*pi*1e9
let y_pp = -i(vprobe_p)
let y_np = -i(vprobe_n)

* Drive ln alone
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 1
ac lin 1 1e9 1e9
let y_nn = -i(vprobe_n)
let y_pn = -i(vprobe_p)

* Split each node's capacitance to ground from the capacitance between them
let y_pp = ac1.y_pp
let y_np = ac1.y_np
let omega = 2*pi*1e9
let c_cross = -0.5*(imag(y_np) + imag(y_pn))/omega
let c_lp = imag(y_pp)/omega - c_cross
let c_ln = imag(y_nn)/omega - c_cross
let c_diff = c_cross + c_lp*c_ln/(c_lp + c_ln)
let y_diff = (y_pp - y_pn - y_np + y_nn)/4
let core_q = imag(y_diff)/real(y_diff)
let coil_q = omega*$series_l/$series_r
let tank_q = 1/(1/core_q + 1/coil_q)
let c_lp_ff = c_lp*1e15
let c_ln_ff = c_ln*1e15
let c_cross_ff = c_cross*1e15
let c_diff_ff = c_diff*1e15
let asymmetry_pct = 100*(c_lp - c_ln)/c_diff
echo "c_lp_ff = $&c_lp_ff"
echo "c_ln_ff = $&c_ln_ff"
echo "c_cross_ff = $&c_cross_ff"
echo "c_diff_ff = $&c_diff_ff"
echo "asymmetry_pct = $&asymmetry_pct"
echo "core_q = $&core_q"
echo "tank_q = $&tank_q"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
