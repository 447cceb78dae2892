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
xbias ibias vdd ib_cp ib_vco ib_ctrl vdd vss bias
xvcoload ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctrlload ib_ctrl ib_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PFD stand-in drivers, UP and DN off so that both currents reach the dummy node
.subckt driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
xdriveup vdd up vdd vss driver
xdriveupb vss upb vdd vss driver
xdrivedn vdd dn vdd vss driver
xdrivednb vss dnb vdd vss driver

* Pump wired as in cp.sp, with the buffer feedback broken
xpumpbias ib_cp ngate nbias upcascode dncascode vrefp vrefn vdd vss cp_bias
xlegup ib_cp upcascode x out dummy up upb vdd vss cp_leg_up
xlegdn ngate dncascode y out dummy dn dnb vdd vss cp_leg_dn
xboostup vrefp x upcascode ib_cp nbias vdd vss cp_boost_up
xboostdn vrefn y dncascode ib_cp vdd vss cp_boost_dn
xbuffer out feedback dummy ib_cp nbias vdd vss cp_buffer

* Double injection at the break
vinject feedback dummy dc 0 ac 0
iinject 0 dummy dc 0 ac 0

* Output held at the control voltage
vout out 0 {vctrl}

.control
set num_threads=1
save v(dummy) v(feedback) i(vinject)

* Inject a voltage, then a current
alter @vinject[acmag] = 1
ac dec 20 1k 10g
let tv = -v(dummy)/v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let ratio = (-i(vinject) - 1)/(-i(vinject))

* Combine the two injections
let g = (ac1.tv*ratio + 1)/(ratio - 1)
let t = g/(1 + ac1.tv - g)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
let dc_db = t_db[0]

* Read unity gain and phase
meas ac ugf when t_db=0 fall=1
meas ac cross find t_phase when t_db=0 fall=1

* Report only when the crossing was found
if (ugf gt 0)
  let pm = 180 + cross
  let mhz = ugf/1e6
  echo "buffer_phase_margin_deg = $&pm"
  echo "buffer_ugf_mhz = $&mhz"
  echo "buffer_dc_gain_db = $&dc_db"
end
.endc
.end
