* Control buffer loop gain
.param vctrl=0.9

* Supplies and bias
vdd vdd 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u
ibias_ref ib_ref 0 10u
ibias_vco_ref ib_vco_ref 0 10u

* Hold vctrl at the sweep point
vcontrol vctrl 0 {vctrl}

* Open the main buffer's loop between vtune and its inverting input
* The inductor closes the loop at DC, so the operating point is that of the closed buffer, and the AC source drives the inverting input alone.
xbias ib_ctrl vdd ngate vdd 0 ctrl_bias
xamp vctrl feedback vtune ib_ctrl ngate vdd 0 ctrl_amp units=8
lbreak vtune feedback 1k
vinject inject 0 dc 0 ac 1
cinject inject feedback 1

* Load vtune with the real varactors
* A second control buffer sets the three gate biases, as in the product, and drives its own VCO.
xvco vtune vrep_lo vrep vrep_hi 0 0 0 vdd ib_vco lp ln vdd 0 vco
xcoil lp ln coil
xref vctrl vtune_ref vrep_lo vrep vrep_hi vdd ib_ref vdd 0 ctrl_buf
xvco_ref vtune_ref vrep_lo vrep vrep_hi 0 0 0 vdd ib_vco_ref lp_ref ln_ref vdd 0 vco
xcoil_ref lp_ref ln_ref coil

.control
set num_threads=1
save v(vtune) v(feedback)

* Sweep the loop gain
ac dec 40 1k 10g

* Find the unity-gain point of the loop
let loop = -v(vtune)/v(feedback)
let magnitude = mag(loop)
let phase = cph(loop)*180/pi
let low = magnitude[0]
let unity = 0
meas ac unity when magnitude=1 fall=1
if low < 10 | unity <= 0
  echo "ctrl_buf_loop: no unity-gain crossing"
  quit 1
end
let margin = 0
meas ac margin find phase at=$&unity
let margin = 180 + margin
let crossing = unity/1e6
let dc_gain = 20*log10(low)
echo "ctrl_loop_gain_db = $&dc_gain"
echo "ctrl_unity_mhz = $&crossing"
echo "ctrl_phase_margin_deg = $&margin"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
