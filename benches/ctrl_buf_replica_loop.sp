* Control buffer replica loop gain

* Supplies and bias
vdd vdd 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u
ibias_ref ib_ref 0 10u

* Hold vctrl and the middle tap
* The source stands in for the divider's middle tap, 0.64 vdd.
vcontrol vctrl 0 0.9
vreference reference 0 {0.634*vdd}

* Open the middle replica's loop between vrep and its inverting input
* The inductor closes the loop at DC, so the operating point is that of the closed replica, and the AC source drives the inverting input alone.
xbias ib_ref vdd ngate vdd 0 ctrl_bias
xamp reference feedback vrep ib_ref ngate vdd 0 ctrl_amp units=4
xcap_replica vrep 0 sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
lbreak vrep feedback 1k
vinject inject 0 dc 0 ac 1
cinject inject feedback 1

* Load vrep with the VCO's middle varactor group
* A product control buffer drives vtune and the outer taps.
xctrl vctrl vtune vrep_lo vrep_unused vrep_hi vdd ib_ctrl vdd 0 ctrl_buf
xvco vtune vrep_lo vrep vrep_hi 0 0 0 vdd ib_vco lp ln vdd 0 vco
xcoil lp ln coil

.control
set num_threads=1
save v(vrep) v(feedback)

* Sweep the loop gain
ac dec 40 1k 10g

* Find the unity-gain point of the loop
let loop = -v(vrep)/v(feedback)
let magnitude = mag(loop)
let phase = cph(loop)*180/pi
let low = magnitude[0]
let unity = 0
meas ac unity when magnitude=1 fall=1
if low < 10 | unity <= 0
  echo "ctrl_buf_replica_loop: no unity-gain crossing"
  quit 1
end
let margin = 0
meas ac margin find phase at=$&unity
let margin = 180 + margin
let crossing = unity/1e6
let dc_gain = 20*log10(low)
echo "replica_loop_gain_db = $&dc_gain"
echo "replica_unity_mhz = $&crossing"
echo "replica_phase_margin_deg = $&margin"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
