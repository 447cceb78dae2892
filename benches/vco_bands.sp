* VCO band codes
.param band=0

* Supplies and bias
vdd vdd 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u

* Hold vctrl at mid-rail through the filter's R3
vmid mid 0 {vdd/2}
rfilter mid vctrl 54k

* Drive the band bits through inverters
vb0 b0_b 0 {vdd*(1-(band-2*floor(band/2)))}
vb1 b1_b 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vb2 b2_b 0 {vdd*(1-floor(band/4))}
xdrive_b0 b0_b b0 vdd 0 driver
xdrive_b1 b1_b b1 vdd 0 driver
xdrive_b2 b2_b b2 vdd 0 driver

* VCO chain, enabled throughout
xctrl vctrl vtune vrep_lo vrep vrep_hi vdd ib_ctrl vdd 0 ctrl_buf
xvco vtune vrep_lo vrep vrep_hi b0 b1 b2 vdd ib_vco lp ln vdd 0 vco
xcoil lp ln coil
xbuf lp ln clk_div clk_out clk_out_b vdd vdd 0 vco_buf
cload_p clk_out 0 50f
cload_n clk_out_b 0 50f
cload_div clk_div 0 20f

.include parts/driver.sp

* Kick the tank at the start of each run
* A current pulse starts the swing near its final size. An initial condition across the coil would instead hold 0.14 A in it at the operating point and stall the time step.
ikick 0 lp pulse(0 1m 0 100p 100p 500p 1)

.control
set num_threads=1
save v(lp) v(ln) v(vdd)
let failed = 0

* Step through the codes
* The bit sources are altered in place, because alterparam with reset would parse the model library again for every code.
op
set supply = "$&v(vdd)"
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $supply*(1 - ($code % 2))
  let bit1 = $supply*(1 - (floor($code/2) % 2))
  let bit2 = $supply*(1 - floor($code/4))
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  tran 5p 45n 0 5p
  let swing = v(lp)-v(ln)
  let first = 0
  let last = 0
  meas tran first when swing=0 rise=1 from=28n
  meas tran last when swing=0 rise=11 from=28n
  if first > 0 & last > first
    let f = 10/(last-first)/1e6
    echo f_code{$code}_mhz = $&f
  else
    echo "vco_bands: code $code did not oscillate"
    quit 1
  end
  destroy all
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
