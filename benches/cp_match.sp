* Charge pump UP and DN current match

.param up_on=1 dn_on=0

* Supplies and the SoC reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u

* Bias block with its other outputs loaded
.include parts/loaded_bias.sp

* PFD stand-in drivers
.include parts/driver.sp
vupin upin 0 {vdd*(1-up_on)}
vupbin upbin 0 {vdd*up_on}
vdnin dnin 0 {vdd*(1-dn_on)}
vdnbin dnbin 0 {vdd*dn_on}
xdriveup upin up vdd vss driver
xdriveupb upbin upb vdd vss driver
xdrivedn dnin dn vdd vss driver
xdrivednb dnbin dnb vdd vss driver

* Pump into an output ramped from 0.5 to 1.2 V
* The ramp is 10 mV a millisecond, slow enough to read the DC currents: ten times slower gives
* the same figures to every printed digit. A DC sweep gives them too, but under the HSPICE
* compatibility mode every one of its points falls back to gmin stepping, 30 times the CPU.
xcp up upb dn dnb out ib_cp vdd vss cp
vout out 0 pwl(0 0.5 70m 1.2)

.control
set num_threads=1
* Keep one point every 10 mV of the ramp
option interp
save i(vout) v(out) v(xcp.dummy) v(vdd)

* Ramp the output with UP alone
tran 1m 70m
let iup = i(vout)
let upslip = abs(v(xcp.dummy) - v(out))

* Ramp the output with DN alone
* The inputs are altered in place, because alterparam with reset would parse the model library again.
let supply = v(vdd)[0]
alter vupin dc = $&supply
alter vupbin dc = 0
alter vdnin dc = 0
alter vdnbin dc = $&supply
tran 1m 70m
let idn = -i(vout)
let dnslip = abs(v(xcp.dummy) - v(out))

* Find the signed mismatch of largest magnitude
let mismatch = 200*(tran1.iup - idn)/(tran1.iup + idn)
let high = vecmax(mismatch)
let low = vecmin(mismatch)
let pick_low = abs(low) gt abs(high)
let worst = pick_low*low + (1 - pick_low)*high

* Read the currents at 0.5, 0.9 and 1.2 V
let up_low = tran1.iup[0]*1e6
let up_mid = tran1.iup[40]*1e6
let up_high = tran1.iup[70]*1e6
let dn_low = idn[0]*1e6
let dn_mid = idn[40]*1e6
let dn_high = idn[70]*1e6
let least_up = vecmin(tran1.iup)
let least_dn = vecmin(idn)

* Find how far the dummy node strays from out
let slip_mv = 1e3*vecmax(tran1.upslip)
let dn_slip_mv = 1e3*vecmax(dnslip)
if dn_slip_mv gt slip_mv
  let slip_mv = dn_slip_mv
end

* Report only when both currents are present
if (least_up gt 50e-6) and (least_dn gt 50e-6)
  echo "mismatch_pct = $&worst"
  echo "up_0v5_ua = $&up_low"
  echo "up_0v9_ua = $&up_mid"
  echo "up_1v2_ua = $&up_high"
  echo "dn_0v5_ua = $&dn_low"
  echo "dn_0v9_ua = $&dn_mid"
  echo "dn_1v2_ua = $&dn_high"
  echo "dummy_slip_mv = $&slip_mv"
else
  echo "error: pump current missing, up $&least_up dn $&least_dn"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
