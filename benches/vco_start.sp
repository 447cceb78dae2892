* VCO start-up
.param band=0

* Supplies and bias
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u

* Hold vctrl at mid-rail through the filter's R3
vmid mid 0 {vdd/2}
rfilter mid vctrl 54k

* Drive en and the band bits through inverters
ven en_b 0 pulse({vdd} 0 10n 100p 100p 1 2)
vb0 b0_b 0 {vdd*(1-(band-2*floor(band/2)))}
vb1 b1_b 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vb2 b2_b 0 {vdd*(1-floor(band/4))}
xdrive_en en_b en vdd 0 driver
xdrive_b0 b0_b b0 vdd 0 driver
xdrive_b1 b1_b b1 vdd 0 driver
xdrive_b2 b2_b b2 vdd 0 driver

* Kick one tank node as en rises
* ngspice's devices are silent in transient, so a balanced tank would leave its metastable point only on rounding error. This fixed 1 uA, 1 ns pulse sets the start instead.
ikick 0 lp pulse(0 1u 10n 100p 100p 1n 1)

* VCO chain
xctrl vctrl vtune vrep_lo vrep vrep_hi en ib_ctrl vdd 0 ctrl_buf
xvco vtune vrep_lo vrep vrep_hi b0 b1 b2 en ib_vco lp ln vdd_vco 0 vco
xcoil lp ln coil
xbuf lp ln clk_div clk_out clk_out_b en vdd 0 vco_buf
cload_p clk_out 0 50f
cload_n clk_out_b 0 50f
cload_div clk_div 0 20f

.include parts/driver.sp

.control
set num_threads=1
save v(lp) v(ln) v(en) v(vdd) i(vdd) i(vdd_vco)

* Raise en and run 400 ns
* A 10 ps largest step is 100 points a period and reads the start-up within 0.03 ns of a 5 ps step.
tran 5p 400n 0 10p
let swing = v(lp)-v(ln)

* Find the final swing and the en edge
let final = 0
let edge = 0
meas tran final max swing from=380n to=400n
meas tran edge when v(en)=0.9 rise=1
if final <= 0.05 | edge <= 0
  echo "vco_start: no oscillation or no en edge"
  quit 1
end

* Time the swing to 90%
let target = 0.9*final
let reach = 0
meas tran reach when swing=$&target rise=1
if reach <= edge
  echo "vco_start: swing never reached 90%"
  quit 1
end
let startup = (reach-edge)*1e9
echo "startup_ns = $&startup"

* Report the swing and the current
let lp_max = 0
let lp_min = 0
let supply = 0
meas tran lp_max max v(lp) from=380n to=400n
meas tran lp_min min v(lp) from=380n to=400n
let core = 0
meas tran supply avg i(vdd) from=380n to=400n
meas tran core avg i(vdd_vco) from=380n to=400n
let swing_side = (lp_max-lp_min)/2
let common = (lp_max+lp_min)/2
let current = -(supply+core)*1e3
let core_current = -core*1e3
let core_power = core_current*v(vdd)[0]
echo "swing_side_v = $&swing_side"
echo "tank_common_v = $&common"
echo "supply_ma = $&current"
echo "vco_ma = $&core_current"
echo "vco_mw = $&core_power"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
