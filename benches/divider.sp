* Divider speed from the VCO buffer
.param freq=0.8e9 swing=0.3 common=0.75 release=2n held=0
.param start_a=1 start_b=1 start_c=0 start_half=0
.param period={1/freq}

* supplies
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}

* tank stand-in at the weakest swing
vtank_p tank_p 0 sin({common} {swing} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} 0 0 180)
rtank_p tank_p lp 250
rtank_n tank_n ln 250

* reset driver
vreset reset_b 0 pwl(0 {held*vdd} {release} {held*vdd} {release+100p} {vdd})
xmp_reset rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset rst reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, dividers and their loads
xbuffer lp ln clk_div clk_out clk_out_b vdd vdd 0 vco_buf
cout clk_out 0 50f
cout_b clk_out_b 0 50f
xdiv5 clk_div rst div5_out vdd_div 0 div5
xdiv8 div5_out rst div_out vdd_div 0 div8
xpfd 0 div_out rst up upb dn dnb vdd 0 pfd
cpin div_out 0 20f

* start state of div5, used only with the reset held off
.ic v(xdiv5.a)={start_a*vdd} v(xdiv5.b)={start_b*vdd} v(xdiv5.c)={start_c*vdd} v(xdiv5.half)={start_half*vdd}

.control
set num_threads=1
save v(clk_div) v(div5_out) v(div_out)
let fmax = 0
let failed = 0
let fstep = 0.8e9

* step the frequency upward until a count fails
while fstep < 1.6125e9
  alterparam freq = $&fstep
  reset
  let tp = 1/fstep
  let tstop = 2e-9 + 86*tp
  let tmax = tp/20
  tran $&tmax $&tstop
  meas tran rise1 when v(div_out)=0.9 rise=1
  meas tran rise2 when v(div_out)=0.9 rise=2
  if (rise1 = 0) or (rise2 = 0)
    echo "step $&fstep Hz: div_out did not toggle"
    let failed = 1
    break
  end
  let first = (rise1 - 2e-9)/tp
  let cycles = (rise2 - rise1)/tp
  echo "step $&fstep Hz: first edge after $&first periods, period $&cycles periods"
  if (abs(cycles - 40) > 0.25) or (first < 39) or (first > 42)
    let failed = 1
    break
  end
  let fmax = fstep
  let fstep = fstep + 25e6
end
if fmax > 0
  let fmax_ghz = fmax/1e9
  echo "fmax_ghz = $&fmax_ghz"
end

* measure the duty cycles at 1 GHz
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

* start div5 from each state of a, b, c and half with no reset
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
.endc
.end
