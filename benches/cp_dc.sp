* Charge pump DC currents at mid-range

.param up_on=1 dn_on=0

* Supplies and the bias sink
vsupply vdd 0 {vdd}
vground vss 0 0
isink ib 0 10u

* Hold the switch inputs
vup up 0 {vdd*up_on}
vupb upb 0 {vdd*(1-up_on)}
vdn dn 0 {vdd*dn_on}
vdnb dnb 0 {vdd*(1-dn_on)}

* Pump into a fixed output
xcp up upb dn dnb out ib vdd vss cp
vout out 0 0.9

.control
set num_threads=1
save i(vout)

* Read UP alone
echo "cp_dc: UP held on"
op
let up_ua = i(vout)*1e6
echo "up_ua = $&up_ua"

* Read DN alone
echo "cp_dc: DN held on"
alterparam up_on=0
alterparam dn_on=1
reset
op
let dn_ua = -i(vout)*1e6
echo "dn_ua = $&dn_ua"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
