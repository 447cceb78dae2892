* Release of the PFD and dividers after enable and after test
.param phase=11
.param freq=1e9 swing=0.3 common=0.75 tank_delay=0

* Supplies and pump bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ib 0 10u

* Reference through its source impedance, rising at 10 ns + k x 40 ns
vref ref_src 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rref ref_src ref_clk 1k

* Enable at 25 ns, test mode from 425 ns to a reference edge plus phase
ven en_src 0 pwl(0 0 25n 0 26n {vdd})
ren en_src en 1k
vtest_en test_src 0 pwl(0 0 425n 0 426n {vdd} {530n+phase*1n} {vdd} {531n+phase*1n} 0)
rtest_en test_src test_en 1k
vtest vtest 0 {vdd/2}

* Tank stand-in at the weakest swing
vtank_p tank_p 0 sin({common} {swing} {freq} {tank_delay*1n} 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} {tank_delay*1n} 0 180)
rtank_p tank_p lp 250
rtank_n tank_n ln 250

* Digital path of the macro
xref_buf ref_clk ref vdd vss ref_buf
xrelease ref en test_en rst_pfd rst_div vdd vss release
xpfd ref div_out rst_pfd up upb dn dnb vdd vss pfd
xcp up upb dn dnb vcp ib vdd vss cp
xfilter vcp vctrl test_en vtest vdd vss loop_filter
xvco_buf lp ln clk_div clk_out clk_out_b en vdd vss vco_buf
xdiv5 clk_div rst_div div5_out vdd vss div5
xdiv8 div5_out rst_div div_out vdd vss div8

* Output pins and estimated wire loads
cout clk_out vss 50f
cout_b clk_out_b vss 50f
cpin div_out vss 20f
cw_ref ref vss 8f
cw_rst_pfd rst_pfd vss 6f
cw_rst_div rst_div vss 10f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_lp lp vss 20f
cw_ln ln vss 20f
cw_clk_div clk_div vss 10f
cw_div5_out div5_out vss 5f
cw_div_out div_out vss 12f

.control
set num_threads=1
save v(vdd) v(en) v(test_en) v(ref) v(div_out) v(rst_pfd) v(rst_div) v(up) v(dn)

* Run the enable, test mode and the release after it
tran 20p 720n 0 50p
let half = v(vdd)[0]/2
let failed = 0

* Flag the rising edges of each signal, one a time step
let steps = length(time)
let later = time[1,steps-1]
let hi = v(ref) gt half
let ref_up = hi[1,steps-1]*(1 - hi[0,steps-2])
let hi = v(div_out) gt half
let div_up = hi[1,steps-1]*(1 - hi[0,steps-2])
let hi = (v(up) gt half) + (v(dn) gt half) gt 0
let pfd_up = hi[1,steps-1]*(1 - hi[0,steps-2])

* Find the enable and the first release
meas tran en_rise when v(en)=$&half rise=1
meas tran first_div_release when v(rst_div)=$&half fall=1
meas tran first_pfd_release when v(rst_pfd)=$&half fall=1
meas tran first_div_edge when v(div_out)=$&half rise=1 td=$&first_div_release
meas tran first_ref_edge when v(ref)=$&half rise=1 td=$&first_div_release
let window = (later gt en_rise)*(later lt first_div_release)
let en_cycles = mean(ref_up*window)*length(window)
let en_skew_ns = (first_pfd_release - first_div_release)*1e9
let en_error_ns = (first_div_edge - first_ref_edge)*1e9
if (en_rise gt 20n) and (first_div_release gt en_rise) and (first_div_edge gt first_div_release) and (first_ref_edge gt first_div_release)
  echo "en_release_cycles = $&en_cycles"
  echo "en_release_skew_ns = $&en_skew_ns"
  echo "en_first_edge_error_ns = $&en_error_ns"
else
  echo "error: the release after en was not found"
  let failed = 1
end

* Find the test window and the release after it
meas tran test_rise when v(test_en)=$&half rise=1
meas tran test_fall when v(test_en)=$&half fall=1
meas tran test_pfd_reset when v(rst_pfd)=$&half rise=1 td=$&test_rise
meas tran reset_rise when v(rst_div)=$&half rise=1 td=$&test_fall
meas tran div_release when v(rst_div)=$&half fall=1 td=$&test_fall
meas tran pfd_release when v(rst_pfd)=$&half fall=1 td=$&test_fall
meas tran div_edge when v(div_out)=$&half rise=1 td=$&div_release
meas tran ref_edge when v(ref)=$&half rise=1 td=$&div_release
if (test_rise gt first_div_release) and (test_fall gt test_rise) and (test_pfd_reset gt test_rise) and (reset_rise ge test_fall) and (div_release gt reset_rise) and (pfd_release gt test_fall) and (div_edge gt div_release) and (ref_edge gt div_release)
  let window = (later gt test_rise)*(later lt test_fall)
  let div_edges_in_test = mean(div_up*window)*length(window)
  let window = (later gt test_pfd_reset + 2n)*(later lt pfd_release)
  let pfd_pulses_in_test = mean(pfd_up*window)*length(window)
  let window = (later gt first_div_release)*(later lt test_pfd_reset - 2n)
  let pfd_pulses_running = mean(pfd_up*window)*length(window)
  if pfd_pulses_running lt 1
    echo "error: no PFD pulse was counted while the loop ran, so the count is broken"
    let failed = 1
  end
  let reset_ns = (div_release - reset_rise)*1e9
  let release_skew_ns = (pfd_release - div_release)*1e9
  let first_edge_error_ns = (div_edge - ref_edge)*1e9
  echo "div_edges_in_test = $&div_edges_in_test"
  echo "pfd_pulses_in_test = $&pfd_pulses_in_test"
  echo "reset_ns = $&reset_ns"
  echo "release_skew_ns = $&release_skew_ns"
  echo "first_edge_error_ns = $&first_edge_error_ns"
else
  echo "error: the test window or the release after it was not found"
  let failed = 1
end
if failed
  quit 1
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
