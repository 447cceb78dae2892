* Control follower
.param vctrl=0.9

* Supplies and bias
vdd vdd 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u

* Drive vctrl straight from the source to read its current
vcontrol vctrl 0 dc {vctrl} ac 1

* Load vtune with the real varactors
xctrl vctrl vtune vrep vdd ib_ctrl vdd_ctrl 0 ctrl_buf
xvco vtune vrep 0 0 0 vdd ib_vco lp ln vdd 0 vco
xcoil lp ln coil

.control
set num_threads=1
save v(vtune) i(vcontrol) i(vdd_ctrl)
op
let supply = -i(vdd_ctrl)*1e6
echo "ctrl_supply_ua = $&supply"
ac dec 40 100k 1g

* Read the input capacitance
let admittance = -i(vcontrol)
let capacitance = imag(admittance)/(2*pi*frequency)*1e15
let cin = capacitance[0]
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
let follower_gain = low
echo "ctrl_pole_mhz = $&pole"
echo "ctrl_gain = $&follower_gain"
.endc
.end
