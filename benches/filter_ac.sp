* Loop filter impedance and test gate

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vtester vtest 0 {vdd/2}

* Test enable drivers
.include parts/driver.sp
xdriveoff vdd test_off vdd vss driver
xdriveon vss test_on vdd vss driver

* Impedance seen by the pump, control buffer input as 30 fF, above the 13 fF it measures
xfilter vcp vctrl test_off vtest vdd vss loop_filter
cfollower vctrl 0 30f
iprobe 0 vcp dc 0 ac 1
rhold vcp vmid 1e12
vmid vmid 0 {vdd/2}

* Leakage of the gate when off
xleaky vcpleak vctrlleak test_off vtestleak vdd vss loop_filter
cleakfollower vctrlleak 0 30f
vtestleak vtestleak 0 {vdd/2}
vhold vcpleak 0 0.5

* Settling through the gate when on
xsettle vcpset vctrlset test_on vtest vdd vss loop_filter
csetfollower vctrlset 0 30f

.control
set num_threads=1
save v(vcp) i(vtestleak) v(vcpset) v(vtest)

* Sweep the impedance
ac dec 40 10k 1g
wrdata filter_z.txt v(vcp)
let z_low = v(vcp)[0]
let zdc = abs(z_low)/1e3
let c_total = imag(1/z_low)/(2*pi*real(frequency[0]))*1e12

* Read the leakage at both ends of the range
op
let leak_low = abs(i(vtestleak))*1e9
alter vhold dc = 1.2
op
let leak_high = abs(i(vtestleak))*1e9
let leak = op1.leak_low
if leak_high gt op1.leak_low
  let leak = leak_high
end

* Hold vcp from zero for 15 us
tran 10n 15u uic
let error = abs(v(vcpset) - v(vtest))*1e3
meas tran hold max error from=20n to=15u
meas tran vcp_end find v(vcpset) at=15u
let settle = abs(vcp_end - v(vtest)[0])*1e3

* Report
let zdc = ac1.zdc
let c_total = ac1.c_total
let leak = op2.leak
if (zdc gt 0) and (c_total gt 0)
  echo "zdc_check = $&zdc"
  echo "c_total_pf = $&c_total"
end
echo "leak_test_na = $&leak"
if (vcp_end gt 0) and (hold gt 0)
  echo "settle_test_mv = $&settle"
  echo "hold_mv = $&hold"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
