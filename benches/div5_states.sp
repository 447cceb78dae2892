* div5 start states with a clean clock
.param freq=1e9 start_a=1 start_b=1 start_c=0 start_half=0
.param period={1/freq}

vsupply vdd 0 {vdd}

* Hold the reset off
vreset rst 0 0

* Drive clk through a copy of the VCO buffer's divider driver
vclock clock_source 0 pulse(0 {vdd} {period/2} {period/10} {period/10} {0.4*period} {period})
rclock clock_source clock_in 250
xmp_clock_pre clock_pre clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_clock_pre clock_pre clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clock clk clock_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmn_clock clk clock_pre 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
cw_clk clk 0 10f

xdiv5 clk rst out vdd 0 div5

* Load out with div8's first stage and the top-level wire of div5_out
* The stage is copied from spice/div8.sp, with out as its clock, its output fed back and its
* reset held off.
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

* Set the start state of the count
.ic v(xdiv5.a)={start_a*vdd} v(xdiv5.b)={start_b*vdd} v(xdiv5.c)={start_c*vdd} v(xdiv5.half)={start_half*vdd}

.control
set num_threads=1
save v(vdd) v(out) v(xdiv5.a) v(xdiv5.b) v(xdiv5.c) v(xdiv5.half)

* Start from each state of a, b, c and half
* Shell variables carry the count, because each tran opens a new plot.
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
        let half_supply = supply/2
        let applied = (abs(v(xdiv5.a)[0] - $bit_a*supply) lt 0.3) + (abs(v(xdiv5.b)[0] - $bit_b*supply) lt 0.3) + (abs(v(xdiv5.c)[0] - $bit_c*supply) lt 0.3) + (abs(v(xdiv5.half)[0] - $bit_half*supply) lt 0.3)
        let count_start = 0
        let count_stop = 0
        meas tran count_start when v(out)=$&half_supply rise=3
        meas tran count_stop when v(out)=$&half_supply rise=5
        let counted = (count_stop - count_start)*1e9
        echo "start state a b c half = $bit_a $bit_b $bit_c $bit_half: applied $&applied of 4, two periods of out in $&counted ns"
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
