* VCO tuning curve
.param control=0.9 band=0

* Supplies and bias
vdd vdd 0 {vdd}
ibias_vco ib_vco 0 10u
ibias_ctrl ib_ctrl 0 10u

* Drive vctrl through the filter's R3
vcontrol source 0 {control}
rfilter source vctrl 54k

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

* Read the supply at the operating point
op
set supply = "$&v(vdd)"
setplot const

* Space the levels 0.1 V apart outside the window and 0.05 V apart inside it
let points = 19 + floor(($supply - 1.2)/0.1 + 1e-6) + 1
let levels = vector(points)
let n = 0
while n < points
  if n <= 5
    let levels[n] = 0.1*n
  else
    if n <= 19
      let levels[n] = 0.5 + 0.05*(n - 5)
    else
      let levels[n] = 1.2 + 0.1*(n - 19)
    end
  end
  let n = n + 1
end
let freq0 = vector(points)
let freq7 = vector(points)
let failed = 0

* Sweep vctrl in both end bands
* The sources are altered in place, because alterparam with reset would parse the model library again at every point.
foreach code 0 7
  if $code = 0
    alter vb0 dc = $supply
    alter vb1 dc = $supply
    alter vb2 dc = $supply
  else
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
  end
  let n = 0
  while n < points
    let level = levels[n]
    alter vcontrol dc = $&level
    * Step at most 10 ps: the trapezoidal rule then reads every level about 250 ppm lower than
    * at 5 ps, which the Kvco ratios, read from differences, do not see
    tran 10p 45n 0 10p
    let swing = v(lp)-v(ln)
    let first = 0
    let last = 0
    meas tran first when swing=0 rise=1 from=28n
    meas tran last when swing=0 rise=11 from=28n
    if first > 0 & last > first
      let f = 10/(last-first)/1e6
    else
      let f = 0
    end
    set frequency = "$&f"
    destroy all
    setplot const
    if $frequency = 0
      let failed = failed + 1
    end
    if $code = 0
      let freq0[n] = $frequency
    else
      let freq7[n] = $frequency
    end
    echo "band $code vctrl $&level f_mhz $frequency"
    let n = n + 1
  end
end

if failed > 0
  echo "vco_tuning: $&failed points did not oscillate"
  quit 1
end

* Count sign changes of Kvco
* Steps under 5 MHz/V are flat ends of the curve and carry no sign.
let changes = 0
let kmin = 1e6
let kmax = -1e6
foreach code 0 7
  if $code = 0
    let curve = freq0
  else
    let curve = freq7
  end
  let sign = 0
  let n = 0
  while n < points - 1
    let k = (curve[n+1]-curve[n])/(levels[n+1]-levels[n])
    if abs(k) > 5
      let s = k/abs(k)
      if sign <> 0 & s <> sign
        let changes = changes + 1
      end
      let sign = s
    end
    if levels[n] > 0.499 & levels[n+1] < 1.201
      if k < kmin
        let kmin = k
      end
      if k > kmax
        let kmax = k
      end
    end
    let n = n + 1
  end
end

* Report the figures
let ratio_min = kmin/100
let ratio_max = kmax/100
let f_band0 = freq0[13]
let f_band7 = freq7[13]
echo "kvco_sign_changes = $&changes"
echo "kvco_min_ratio = $&ratio_min"
echo "kvco_max_ratio = $&ratio_max"
echo "f_band0_mhz = $&f_band0"
echo "f_band7_mhz = $&f_band7"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
