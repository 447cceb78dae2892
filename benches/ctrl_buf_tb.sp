* Control buffer
.param vctrl=0.9

* Supplies and bias
vdd vdd 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u

* Drive vctrl straight from the source to read its current
vcontrol vctrl 0 dc {vctrl} ac 1

* Load vtune with the real varactors
xctrl vctrl vtune vrep_lo vrep vrep_hi vdd ib_ctrl vdd_ctrl 0 ctrl_buf
xvco vtune vrep_lo vrep vrep_hi 0 0 0 vdd ib_vco lp ln vdd 0 vco
xcoil lp ln coil

.control
set num_threads=1
save v(vctrl) v(vtune) v(vrep_lo) v(vrep) v(vrep_hi) i(vcontrol) i(vdd_ctrl)

* Read the supply current and the replica outputs
op
let supply = -i(vdd_ctrl)*1e6
let replica_lo = v(vrep_lo)
let replica = v(vrep)
let replica_hi = v(vrep_hi)
echo "ctrl_supply_ua = $&supply"
echo "ctrl_vrep_lo_v = $&replica_lo"
echo "ctrl_vrep_v = $&replica"
echo "ctrl_vrep_hi_v = $&replica_hi"

* Sweep the input range for the offset
dc vcontrol 0.5 1.2 0.01
let offset = -1
let error = abs(v(vtune)-v(vctrl))*1e3
let offset = vecmax(error)
if offset < 0 | length(error) < 71
  echo "ctrl_buf: offset sweep incomplete"
  quit 1
end
echo "ctrl_offset_mv = $&offset"
let e1 = error[20]
let e2 = error[40]
let e3 = error[60]
echo "e07 = $&e1"
echo "e09 = $&e2"
echo "e11 = $&e3"
let ends = error[0]
let ends_high = error[70]
echo "ctrl_offset_low_mv = $&ends"
echo "ctrl_offset_high_mv = $&ends_high"
setplot op1

* Read the input capacitance
ac dec 40 100k 1g
let admittance = -i(vcontrol)
let capacitance = imag(admittance)/(2*pi*frequency)*1e15
let cin = capacitance[40]
echo "ctrl_cin_ff = $&cin"

* Find the output pole
let gain = mag(v(vtune))
let low = gain[0]
let corner = 0
meas ac corner when gain=$&low/sqrt(2) fall=1
if corner <= 0
  echo "ctrl_buf: no -3 dB point"
  quit 1
end
let pole = corner/1e6
let buffer_gain = low
echo "ctrl_pole_mhz = $&pole"
echo "ctrl_gain = $&buffer_gain"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
