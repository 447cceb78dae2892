* Charge pump dummy buffer loop gain
.include $ROOT/spice/cp_bias.sp
.include $ROOT/spice/cp_leg_up.sp
.include $ROOT/spice/cp_leg_dn.sp
.include $ROOT/spice/cp_boost_up.sp
.include $ROOT/spice/cp_boost_dn.sp
.include $ROOT/spice/cp_buffer.sp

* Supplies and the SoC reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u

* Bias block with its other outputs loaded
.include parts/loaded_bias.sp

* PFD stand-in drivers, both off at first
.param up_on=0 dn_on=0
.include parts/driver.sp
vupin upin 0 {vdd*(1-up_on)}
vupbin upbin 0 {vdd*up_on}
vdnin dnin 0 {vdd*(1-dn_on)}
vdnbin dnbin 0 {vdd*dn_on}
xdriveup upin up vdd vss driver
xdriveupb upbin upb vdd vss driver
xdrivedn dnin dn vdd vss driver
xdrivednb dnbin dnb vdd vss driver

* Pump wired as in cp.sp, with the buffer feedback broken
xpumpbias ib_cp ngate nbias upcascode dncascode vrefp vrefn vdd vss cp_bias
xlegup ib_cp upcascode x out dummy up upb vdd vss cp_leg_up
xlegdn ngate dncascode y out dummy dn dnb vdd vss cp_leg_dn
xboostup vrefp x upcascode ib_cp nbias vdd vss cp_boost_up
xboostdn vrefn y dncascode ib_cp vdd vss cp_boost_dn
xbuffer out feedback dummy ib_cp vdd vss cp_buffer

* Extracted wire loads
* The leaf cells stay on the schematic, because the loops are broken between them. These are the
* wiring capacitances of the drawn pump on the nets between the cells (signoff extract, tt).
cw_dummy dummy vss 140f
cw_upcascode upcascode vss 104f
cw_dncascode dncascode vss 113f
cw_x x vss 96f
cw_y y vss 86f

* Double injection at the break
vinject feedback dummy dc 0 ac 0
iinject 0 dummy dc 0 ac 0

* Output held at the control voltage
vout out 0 {vctrl}

.control
set num_threads=1
save v(dummy) v(feedback) i(vinject)

* Inject with both currents on the dummy node
alter @vinject[acmag] = 1
ac dec 20 1k 10g
let tv = -v(dummy)/v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let ratio = (-i(vinject) - 1)/(-i(vinject))
let t = (ac1.tv*ratio + 1)/(ratio - ac1.tv - 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
let dc_db = t_db[0]
let dc_phase = t_phase[0]
meas ac ugf when t_db=0 fall=1
meas ac cross find t_phase when t_db=0 fall=1
let ok = 0
let pm = 0
let mhz = 0
if (ugf gt 0) and (abs(dc_phase) lt 30)
  let ok = 1
  let pm = 180 + cross
  let mhz = ugf/1e6
end

* Inject with only UP on, so the buffer sources the DN current
alterparam up_on=1
reset
alter @vinject[acmag] = 1
ac dec 20 1k 10g
let tv = -v(dummy)/v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let ratio = (-i(vinject) - 1)/(-i(vinject))
let t = (ac3.tv*ratio + 1)/(ratio - ac3.tv - 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
let dc_db = t_db[0]
let dc_phase = t_phase[0]
meas ac ugf when t_db=0 fall=1
meas ac cross find t_phase when t_db=0 fall=1
let ok = 0
let pm = 0
let mhz = 0
if (ugf gt 0) and (abs(dc_phase) lt 30)
  let ok = 1
  let pm = 180 + cross
  let mhz = ugf/1e6
end

* Inject with only DN on, so the buffer sinks the UP current
alterparam up_on=0
alterparam dn_on=1
reset
alter @vinject[acmag] = 1
ac dec 20 1k 10g
let tv = -v(dummy)/v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let ratio = (-i(vinject) - 1)/(-i(vinject))
let t = (ac5.tv*ratio + 1)/(ratio - ac5.tv - 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
let dc_db = t_db[0]
let dc_phase = t_phase[0]
meas ac ugf when t_db=0 fall=1
meas ac cross find t_phase when t_db=0 fall=1
let ok = 0
let pm = 0
let mhz = 0
if (ugf gt 0) and (abs(dc_phase) lt 30)
  let ok = 1
  let pm = 180 + cross
  let mhz = ugf/1e6
end

* Take the worst of the three states
let worst_pm = ac2.pm
let worst_mhz = ac2.mhz
if ac4.pm lt worst_pm
  let worst_pm = ac4.pm
  let worst_mhz = ac4.mhz
end
if ac6.pm lt worst_pm
  let worst_pm = ac6.pm
  let worst_mhz = ac6.mhz
end
let least_dc_db = min(ac2.dc_db, min(ac4.dc_db, ac6.dc_db))
let states_ok = ac2.ok + ac4.ok + ac6.ok

* Report only when every state is negative feedback with a crossing
if states_ok eq 3
  echo "buffer_phase_margin_deg = $&worst_pm"
  echo "buffer_ugf_mhz = $&worst_mhz"
  echo "buffer_dc_gain_db = $&least_dc_db"
else
  echo "error: buffer loop gain lacks a unity crossing or has the wrong polarity"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
