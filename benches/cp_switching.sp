* Charge pump switching, supply current and leakage

* Supplies and the SoC reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u

* Bias block with its other outputs loaded
.include parts/loaded_bias.sp

* PFD stand-in drivers with 50 ps input edges
.include parts/driver.sp
vupin upin 0 pwl(0 {vdd} 200n {vdd} 200.05n 0 260n 0 260.05n {vdd} 420n {vdd} 420.05n 0 480n 0 480.05n {vdd})
vupbin upbin 0 pwl(0 0 200n 0 200.05n {vdd} 260n {vdd} 260.05n 0 420n 0 420.05n {vdd} 480n {vdd} 480.05n 0)
vdnin dnin 0 pwl(0 {vdd} 320n {vdd} 320.05n 0 380n 0 380.05n {vdd} 420n {vdd} 420.05n 0 480n 0 480.05n {vdd})
vdnbin dnbin 0 pwl(0 0 320n 0 320.05n {vdd} 380n {vdd} 380.05n 0 420n 0 420.05n {vdd} 480n {vdd} 480.05n 0)
xdriveup upin up vdd vss driver
xdriveupb upbin upb vdd vss driver
xdrivedn dnin dn vdd vss driver
xdrivednb dnbin dnb vdd vss driver

* Pump into a held output
xcp up upb dn dnb out ib_cp vdd vss cp
vout out 0 0.9

.control
set num_threads=1
save i(vout) i(vsupply) v(up) v(dn)

* Switch UP, then DN, then both together
tran 5p 520n 0 10p

* Time each switch edge to 90% of the current
meas tran up_edge when v(up)=0.9 rise=1 from=190n
meas tran up_arrive when i(vout)=90u rise=1 from=190n
meas tran dn_edge when v(dn)=0.9 rise=1 from=310n
meas tran dn_arrive when i(vout)=-90u fall=1 from=310n
let up_on_ps = (up_arrive - up_edge)*1e12
let dn_on_ps = (dn_arrive - dn_edge)*1e12

* Average the currents with both off and both on
meas tran leak avg i(vout) from=150n to=200n
meas tran idle avg i(vsupply) from=150n to=200n
meas tran busy avg i(vsupply) from=450n to=480n
meas tran net avg i(vout) from=450n to=480n
let leak_na = leak*1e9
let idle_ua = -idle*1e6
let both_ua = -busy*1e6
let net_ua = net*1e6

* Report
if (up_arrive gt up_edge) and (dn_arrive gt dn_edge)
  echo "up_turn_on_ps = $&up_on_ps"
  echo "dn_turn_on_ps = $&dn_on_ps"
else
  echo "error: a pump current did not reach 90 uA after its switch edge"
end
echo "off_leak_na = $&leak_na"
echo "idle_supply_ua = $&idle_ua"
echo "both_on_supply_ua = $&both_ua"
echo "both_on_net_ua = $&net_ua"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
