* div5 speed with a clean clock
.param freq=0.8e9 release=2n
.param period={1/freq}

vsupply vdd 0 {vdd}

* Drive the reset
vreset reset_b 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xmp_reset rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset rst reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive clk through a copy of the VCO buffer's divider driver
* A pulse with edges of a tenth of the period drives the copy, which gives clk the macro's edge
* rate into div5 and the top-level wire of clk_div.
vclock clock_source 0 pulse(0 {vdd} {period/2} {period/10} {period/10} {0.4*period} {period})
rclock clock_source clock_in 250
xmp_clock_pre clock_pre clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_clock_pre clock_pre clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clock clk clock_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmn_clock clk clock_pre 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
cw_clk clk 0 10f

xdiv5 clk rst out vdd 0 div5

* Load out with div8's first stage and the top-level wire of div5_out
* The stage is copied from spice/div8.sp, with out as its clock and its output fed back.
xmp_d_1 s1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clk1_1 x_1 out s1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_d_1 x_1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_rst_1 pr_1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clk2_1 y_1 out pr_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_rst_1 y_1 rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_x_1 y_1 x_1 ev_1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clk2_1 ev_1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_y_1 q1 y_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clk3_1 q1 out dn_1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y_1 dn_1 y_1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_out out 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(out)
let fmax = 0
let fail = 0
let fail_coarse = 0
let clock_fail = 0
let fstep = 0.8e9
let stride = 100e6
let ceiling = 8e9

* Step the frequency upward until the count fails
* A coarse pass of 100 MHz finds the first failure, and a fine pass of 25 MHz from the last
* count that held reads the maximum.
while fstep le ceiling
  alterparam freq = $&fstep
  reset
  let tp = 1/fstep
  let tstop = 2e-9 + 60*tp
  let tmax = tp/20
  tran $&tmax $&tstop
  let supply = v(vdd)[0]
  let half = supply/2

  * Flag the rising edges of clk
  let steps = length(time)
  let later = time[1,steps-1]
  let high = v(clk) gt half
  let clock_up = high[1,steps-1]*(1 - high[0,steps-2])

  * Check the clock over the last 40 periods
  let window = time ge (tstop - 40*tp)
  let last = later ge (tstop - 40*tp)
  let clock_edges = mean(clock_up*last)*(steps - 1)
  let clock_top = vecmax(v(clk)*window)/supply
  let clock_bottom = vecmin(v(clk) + supply*(1 - window))/supply
  let clock_good = (abs(clock_edges - 40) le 1) and (clock_top gt 0.9) and (clock_bottom lt 0.1)

  * Check the start from reset
  * The start is counted in clock edges, and may come one clock late when the release meets a
  * clock edge.
  let five_first = 0
  meas tran five_first when v(out)=$&half rise=1 td=2n
  let after_release = later gt 2e-9
  let start5 = mean(clock_up*after_release*(later lt five_first))*(steps - 1)

  * Check every period of out over the last 41 clock periods
  * Each period is read, because a count that alternates between two lengths keeps the mean
  * period. Counting edges in a fixed window is avoided, since an edge of out can fall on the
  * window's end at some frequencies and be counted twice.
  let window_start = tstop - 41*tp
  let periods_good = 1
  let previous = 0
  foreach k 1 2 3 4 5 6 7 8
    let edge = 0
    meas tran edge when v(out)=$&half rise=$k td=$&window_start
    if edge eq 0
      let periods_good = 0
    else
      if (previous gt 0) and (abs((edge - previous)/tp - 5) gt 0.25)
        let periods_good = 0
      end
      let previous = edge
    end
  end
  let counted = (five_first gt 0) and (start5 gt 4.5) and (start5 lt 6.5) and periods_good
  echo "step $&fstep Hz: clk $&clock_edges edges in the last 40 periods, from $&clock_bottom to $&clock_top of vdd; out periods within a quarter clock of 5: $&periods_good; div5 starts after $&start5 clock edges"

  * Go on, refine or stop
  if counted
    let fmax = fstep
    let fstep = fstep + stride
  else
    if clock_good eq 0
      echo "step $&fstep Hz: the clock fails before div5"
      let clock_fail = fstep
      break
    end
    echo "step $&fstep Hz: div5 fails to count"
    if (stride eq 25e6) or (fmax eq 0)
      let fail = fstep
      break
    end
    let fail_coarse = fstep
    let stride = 25e6
    let fstep = fmax + stride
  end
  if (stride eq 25e6) and (fstep ge fail_coarse)
    let fail = fail_coarse
    break
  end
end

* Print the maximum only where the sweep found div5's own failure
if (fail gt 0) and (fmax gt 0)
  let fmax_ghz = fmax/1e9
  echo "div5 counts up to $&fmax Hz and fails at $&fail Hz"
  echo "fmax_ghz = $&fmax_ghz"
end
if fmax eq 0
  echo "error: div5 does not count at the first step"
end
if clock_fail gt 0
  echo "error: the clock fails at $&clock_fail Hz, before div5"
end
if (fail eq 0) and (clock_fail eq 0) and (fmax gt 0)
  echo "error: the sweep found no failure of div5 below $&ceiling Hz"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
