* Charge pump UP and DN current match
.include $ROOT/spice/cp.sp

.param up_on=1 dn_on=0

* Supplies and the SoC reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u

* Bias block with its other outputs loaded
xbias ibias vdd ib_cp ib_vco ib_ctrl vdd vss bias
xvcoload ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctrlload ib_ctrl ib_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PFD stand-in drivers
.subckt driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
vupin upin 0 {vdd*(1-up_on)}
vupbin upbin 0 {vdd*up_on}
vdnin dnin 0 {vdd*(1-dn_on)}
vdnbin dnbin 0 {vdd*dn_on}
xdriveup upin up vdd vss driver
xdriveupb upbin upb vdd vss driver
xdrivedn dnin dn vdd vss driver
xdrivednb dnbin dnb vdd vss driver

* Pump into a swept output
xcp up upb dn dnb out ib_cp vdd vss cp
vout out 0 0.9

.control
set num_threads=1
save i(vout) i(vsupply)

* Sweep UP alone
dc vout 0.5 1.2 0.01
let iup = i(vout)

* Sweep UP and DN together
* The dummy buffer cannot hold a DC imbalance of 100 uA, so DN is measured against UP on rather than alone.
alterparam dn_on=1
reset
dc vout 0.5 1.2 0.01
let inet = i(vout)

* Find the signed mismatch of largest magnitude
let idn = dc1.iup - inet
let mismatch = 200*inet/(dc1.iup + idn)
let high = vecmax(mismatch)
let low = vecmin(mismatch)
let pick_low = abs(low) gt abs(high)
let worst = pick_low*low + (1 - pick_low)*high
let up_mid = dc1.iup[40]*1e6
let dn_mid = idn[40]*1e6
let least_up = vecmin(dc1.iup)
let least_dn = vecmin(idn)

* Report only when both currents are present
if (least_up gt 50e-6) and (least_dn gt 50e-6)
  echo "mismatch_pct = $&worst"
  echo "up_ua = $&up_mid"
  echo "dn_ua = $&dn_mid"
else
  echo "error: pump current missing, up $&least_up dn $&least_dn"
end
.endc
.end
