* Charge pump booster loop gains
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

* PFD stand-in drivers, UP and DN on
.include parts/driver.sp
xdriveup vss up vdd vss driver
xdriveupb vdd upb vdd vss driver
xdrivedn vss dn vdd vss driver
xdrivednb vdd dnb vdd vss driver

* Pump wired as in cp.sp, with both booster outputs broken
xpumpbias ib_cp ngate nbias upcascode dncascode vrefp vrefn vdd vss cp_bias
xlegup ib_cp upcascode x out dummy up upb vdd vss cp_leg_up
xlegdn ngate dncascode y out dummy dn dnb vdd vss cp_leg_dn
xboostup vrefp x upboost ib_cp nbias vdd vss cp_boost_up
xboostdn vrefn y dnboost ib_cp vdd vss cp_boost_dn
xbuffer out dummy dummy ib_cp vdd vss cp_buffer

* Extracted wire loads
* The leaf cells stay on the schematic, because the loops are broken between them. These are the
* wiring capacitances of the drawn pump on the nets between the cells (signoff extract, tt).
cw_dummy dummy vss 140f
cw_upcascode upcascode vss 104f
cw_dncascode dncascode vss 113f
cw_x x vss 96f
cw_y y vss 86f

* Double injection at each break
vupinject upcascode upboost dc 0 ac 0
iupinject 0 upboost dc 0 ac 0
vdninject dncascode dnboost dc 0 ac 0
idninject 0 dnboost dc 0 ac 0

* Output held at the control voltage
vout out 0 {vctrl}

.control
set num_threads=1
save v(upboost) v(upcascode) i(vupinject) v(dnboost) v(dncascode) i(vdninject)

* Inject at the UP break
alter @vupinject[acmag] = 1
ac dec 20 1k 10g
let up_tv = -v(upboost)/v(upcascode)
alter @vupinject[acmag] = 0
alter @iupinject[acmag] = 1
ac dec 20 1k 10g
let up_ratio = (-i(vupinject) - 1)/(-i(vupinject))
alter @iupinject[acmag] = 0

* Inject at the DN break
alter @vdninject[acmag] = 1
ac dec 20 1k 10g
let dn_tv = -v(dnboost)/v(dncascode)
alter @vdninject[acmag] = 0
alter @idninject[acmag] = 1
ac dec 20 1k 10g
let dn_ratio = (-i(vdninject) - 1)/(-i(vdninject))

* Combine the two injections of each loop
let up_g = (ac1.up_tv*ac2.up_ratio + 1)/(ac2.up_ratio - 1)
let up_t = up_g/(1 + ac1.up_tv - up_g)
let dn_g = (ac3.dn_tv*dn_ratio + 1)/(dn_ratio - 1)
let dn_t = dn_g/(1 + ac3.dn_tv - dn_g)
let up_db = db(up_t)
let up_phase = 180/pi*cph(up_t)
let dn_db = db(dn_t)
let dn_phase = 180/pi*cph(dn_t)
let up_dc_db = up_db[0]
let dn_dc_db = dn_db[0]
let up_dc_phase = up_phase[0]
let dn_dc_phase = dn_phase[0]

* Read unity gain and phase
meas ac up_ugf when up_db=0 fall=1
meas ac up_cross find up_phase when up_db=0 fall=1
meas ac dn_ugf when dn_db=0 fall=1
meas ac dn_cross find dn_phase when dn_db=0 fall=1

* Report the loops that are negative feedback and found their crossing
if (up_ugf gt 0) and (abs(up_dc_phase) lt 30)
  let up_pm = 180 + up_cross
  let up_mhz = up_ugf/1e6
  echo "up_phase_margin_deg = $&up_pm"
  echo "up_ugf_mhz = $&up_mhz"
  echo "up_dc_gain_db = $&up_dc_db"
else
  echo "error: UP booster loop lacks a unity crossing or has the wrong polarity"
end
if (dn_ugf gt 0) and (abs(dn_dc_phase) lt 30)
  let dn_pm = 180 + dn_cross
  let dn_mhz = dn_ugf/1e6
  echo "dn_phase_margin_deg = $&dn_pm"
  echo "dn_ugf_mhz = $&dn_mhz"
  echo "dn_dc_gain_db = $&dn_dc_db"
else
  echo "error: DN booster loop lacks a unity crossing or has the wrong polarity"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
