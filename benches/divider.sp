* Divider speed from the VCO buffer
.param freq=0.8e9 swing=0.3 common=0.75 release=2n held=0 direct=0
.param start_a=1 start_b=1 start_c=0 start_half=0
.param period={1/freq}

* Supply the buffer and the dividers
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}

* Drive the tank stand-in at the weakest swing
vtank_p tank_p 0 sin({common} {swing*(1-direct)} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing*(1-direct)} {freq} 0 0 180)
rtank_p tank_p lp 250
rtank_n tank_n ln 250

* Drive the reset
vreset reset_b 0 pwl(0 {held*vdd} {release} {held*vdd} {release+100p} {vdd})
xmp_reset rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset rst reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Load the buffer and dividers as in the macro
xbuffer lp ln clk_buffer clk_out clk_out_b vdd vdd 0 vco_buf
rbuffer clk_buffer clk_div {1 + direct*1e9}
cout clk_out 0 50f
cout_b clk_out_b 0 50f
xdiv5 clk_div rst div5_out vdd_div 0 div5
xdiv8 div5_out rst div_out vdd_div 0 div8
xpfd 0 div_out rst up upb dn dnb vdd 0 pfd
cpin div_out 0 20f
cw_clk_div clk_div 0 10f
cw_div5_out div5_out 0 5f
cw_div_out div_out 0 12f

* Clock the dividers directly above the buffer's limit
* A pulse with edges of a tenth of the period drives a copy of the buffer's divider driver, which
* is switched onto clk_div in place of the buffer.
vclock clock_source 0 pulse(0 {vdd*direct} {period/2} {period/10} {period/10} {0.4*period} {period})
rclock clock_source clock_in 250
xmp_clock_pre clock_pre clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_clock_pre clock_pre clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clock clock_drive clock_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmn_clock clock_drive clock_pre 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
rdirect clock_drive clk_div {1 + (1-direct)*1e9}

* Set the start state of div5, used only with the reset held off
.ic v(xdiv5.a)={start_a*vdd} v(xdiv5.b)={start_b*vdd} v(xdiv5.c)={start_c*vdd} v(xdiv5.half)={start_half*vdd}

.control
set num_threads=1
save v(vdd) v(clk_div) v(div5_out) v(div_out)
let fmax = 0
let fail = 0
let fail_coarse = 0
let buffer_fail = 0
let buffer_fmax = 0
let direct = 0
let fstep = 0.8e9
let stride = 100e6
let ceiling = 5e9

* Step the frequency upward until a count fails
* A coarse pass of 100 MHz finds the first failure, and a fine pass of 25 MHz from the last count
* that held reads the maximum. clk_div is checked at every step, and where the buffer fails first
* the sweep goes on with the dividers clocked directly, so that the divider's own limit is read.
while fstep le ceiling
  alterparam freq = $&fstep
  reset
  let tp = 1/fstep
  let tstop = 2e-9 + 86*tp
  let tmax = tp/20
  tran $&tmax $&tstop
  let supply = v(vdd)[0]
  let half = supply/2
  let rise1 = 0
  let rise2 = 0
  let five_first = 0
  meas tran rise1 when v(div_out)=$&half rise=1
  meas tran rise2 when v(div_out)=$&half rise=2
  meas tran five_first when v(div5_out)=$&half rise=1 td=2n

  * Flag the rising edges of clk_div and div5_out
  let steps = length(time)
  let later = time[1,steps-1]
  let high = v(clk_div) gt half
  let clock_up = high[1,steps-1]*(1 - high[0,steps-2])
  let high = v(div5_out) gt half
  let five_up = high[1,steps-1]*(1 - high[0,steps-2])

  * Check the clock over the last 40 periods
  let window = time ge (tstop - 40*tp)
  let last = later ge (tstop - 40*tp)
  let clock_edges = mean(clock_up*last)*(steps - 1)
  let five_edges = mean(five_up*last)*(steps - 1)
  let clock_top = vecmax(v(clk_div)*window)/supply
  let clock_bottom = vecmin(v(clk_div) + supply*(1 - window))/supply
  let clock_good = (abs(clock_edges - 40) le 1) and (clock_top gt 0.9) and (clock_bottom lt 0.1)

  * Check the count and the start from reset
  * The start is counted in edges, not read from the first edge's time, because the dividers'
  * ripple delay is a whole clock period and more at the top of the sweep. div5's first edge
  * may come one clock late when the release meets a clock edge.
  let after_release = later gt 2e-9
  let start5 = mean(clock_up*after_release*(later lt five_first))*(steps - 1)
  let start8 = mean(five_up*after_release*(later lt rise1))*(steps - 1)
  let cycles = (rise2 - rise1)/tp
  let counted = (rise1 gt 0) and (rise2 gt 0) and (five_first gt 0) and (abs(cycles - 40) le 0.25) and (start5 gt 4.5) and (start5 lt 6.5) and (abs(start8 - 8) lt 0.5)
  echo "step $&fstep Hz, direct $&direct: clk_div $&clock_edges edges in the last 40 periods, from $&clock_bottom to $&clock_top of vdd; div5_out $&five_edges edges; div5 starts after $&start5 clock edges, div8 after $&start8 div5 edges; div_out period $&cycles clock periods"

  * Go on, refine or stop
  if counted
    let fmax = fstep
    let fstep = fstep + stride
  else
    if clock_good eq 0
      if direct
        echo "step $&fstep Hz: the direct clock fails as well"
        let fail = 0
        break
      end
      echo "step $&fstep Hz: the clock buffer fails before the divider, so the sweep goes on with the direct clock"
      let buffer_fail = fstep
      let buffer_fmax = fmax
      let direct = 1
      alterparam direct = 1
    else
      echo "step $&fstep Hz: the divider fails to count"
      if (stride eq 25e6) or (fmax eq 0)
        let fail = fstep
        break
      end
      let fail_coarse = fstep
      let stride = 25e6
      let fstep = fmax + stride
    end
  end
  if (stride eq 25e6) and (fstep ge fail_coarse)
    let fail = fail_coarse
    break
  end
end

* Print the maximum only where the sweep found the divider's own failure
if (fail gt 0) and (fmax gt 0)
  let fmax_ghz = fmax/1e9
  echo "the divider counts up to $&fmax Hz and fails at $&fail Hz"
  echo "fmax_ghz = $&fmax_ghz"
end
if buffer_fail gt 0
  let buffer_fmax_ghz = buffer_fmax/1e9
  echo "the clock buffer carries the count up to $&buffer_fmax Hz and fails at $&buffer_fail Hz"
  echo "buffer_fmax_ghz = $&buffer_fmax_ghz"
end
if fmax eq 0
  echo "error: the divider does not count at the first step"
end
if (fail eq 0) and (fmax gt 0)
  echo "error: the sweep found no failure of the divider's own below $&ceiling Hz"
end

* Measure the duty cycles at 1 GHz
alterparam direct = 0
alterparam freq = 1e9
reset
save v(div5_out) v(div_out) v(clk_out)
tran 50p 90n
meas tran five_rise when v(div5_out)=0.9 rise=10
meas tran five_fall when v(div5_out)=0.9 fall=1 td=$&five_rise
meas tran five_next when v(div5_out)=0.9 rise=11
meas tran out_rise when v(div_out)=0.9 rise=1
meas tran out_fall when v(div_out)=0.9 fall=1 td=$&out_rise
meas tran out_next when v(div_out)=0.9 rise=2
meas tran clk_rise when v(clk_out)=0.9 rise=50
meas tran clk_fall when v(clk_out)=0.9 fall=1 td=$&clk_rise
meas tran clk_next when v(clk_out)=0.9 rise=51
let div_duty_pct = 100*(five_fall - five_rise)/(five_next - five_rise)
let div_out_duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let clk_out_duty_pct = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
echo "div_duty_pct = $&div_duty_pct"
echo "div_out_duty_pct = $&div_out_duty_pct"
echo "clk_out_duty_pct = $&clk_out_duty_pct"

* Start div5 from each state of a, b, c and half with no reset
* Shell variables carry the count, because each tran opens a new plot.
alterparam held = 1
save v(vdd) v(div5_out) v(xdiv5.a) v(xdiv5.b) v(xdiv5.c) v(xdiv5.half)
set stuck = 0
foreach bit_a 0 1
  foreach bit_b 0 1
    foreach bit_c 0 1
      foreach bit_half 0 1
        alterparam start_a = $bit_a
        alterparam start_b = $bit_b
        alterparam start_c = $bit_c
        alterparam start_half = $bit_half
        reset
        tran 50p 30n
        let supply = v(vdd)[0]
        let applied = (abs(v(xdiv5.a)[0] - $bit_a*supply) lt 0.3) + (abs(v(xdiv5.b)[0] - $bit_b*supply) lt 0.3) + (abs(v(xdiv5.c)[0] - $bit_c*supply) lt 0.3) + (abs(v(xdiv5.half)[0] - $bit_half*supply) lt 0.3)
        let count_start = 0
        let count_stop = 0
        meas tran count_start when v(div5_out)=0.9 rise=3
        meas tran count_stop when v(div5_out)=0.9 rise=5
        let counted = (count_stop - count_start)*1e9
        echo "start state a b c half = $bit_a $bit_b $bit_c $bit_half: applied $&applied of 4, two periods of div5_out in $&counted ns"
        if applied lt 4
          echo "error: the start state was not applied"
          quit 1
        end
        let total = $stuck + ((count_start eq 0) or (count_stop eq 0) or (abs(counted - 10) gt 0.25))
        set stuck = "$&total"
      end
    end
  end
end
echo "div5_stuck_states = $stuck"

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
