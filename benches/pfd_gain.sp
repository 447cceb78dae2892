* PFD gain into the real pump: net charge per reference cycle against a small phase offset
* Offset in ps, div_out late is positive (UP first); fine is the largest step in ps near the measured edges
.param offset=10 edge=1n fine=2
* Last edge of each input: the measured run ends with DN held on, the offset-0 run with UP held on
.param last_ref=0 last_div=1

* Supplies and the real bias block, its other outputs loaded as in cp_match
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u
.include parts/loaded_bias.sp

* PFD and pump, the output held at vdd/2
.param vhold={vdd/2}
.include parts/pfd_pump.sp

* Limit the time step near the held edge at 170 ns
* Without it a 20 ps largest step stopped with 'timestep too small' at that edge at offset -30 ps.
vtick5 tick5 0 pulse(0 1m 169.5003n 5p 5p 5p 20p 100)
rtick5 tick5 0 1meg

.control
set num_threads=1
save i(vout) v(up) v(dn) v(ref_src) v(div_src) v(ref) v(div_out) v(vdd)

* Measure the offset run and the offset-0 run
* Each run reads the 4th cycle (edges at 130 ns) over exactly one reference period, 120 to 160 ns,
* and the 3rd cycle the same way to show the inner nodes are settled, then the held current.
* A failed meas keeps its old value, so every figure starts from a value no event can give.
* Run 1 holds the offset and leaves out the last reference edge, so DN is held on from 170 ns.
* Run 2 is at offset 0 and leaves out the last divider edge, so UP is held on from 170 ns.
* The held current is negative in run 1 and positive in run 2, and run 1's figures are kept in
* shell variables, because each tran opens a new plot.
* The largest step is 20 ps away from the fine steps, 1.26x faster than 10 ps with pfd_gain within 2e-4.
foreach run 1 2

  * Move run 2 to offset 0 and leave out the last divider edge
  if $run = 2
    alterparam offset=0
    alterparam last_ref=1
    alterparam last_div=0
    reset
  end

  * Find the edges, the charge of cycles 3 and 4 and the held current
  tran 10p 190n 0 20p
  let half = v(vdd)[0]/2
  let t_end = time[length(time)-1]
  let t_ref = 0
  let t_div = 0
  let t_refin = 0
  let t_divin = 0
  let t_up = 0
  let t_dn = 0
  let q = 1
  let q3 = 1
  let i_held = 0
  meas tran t_ref when v(ref_src)=$&half rise=4
  meas tran t_div when v(div_src)=$&half rise=4
  meas tran t_refin when v(ref)=$&half rise=4
  meas tran t_divin when v(div_out)=$&half rise=4
  meas tran t_up when v(up)=$&half rise=1 td=125n
  meas tran t_dn when v(dn)=$&half rise=1 td=125n
  meas tran q integ i(vout) from=120n to=160n
  meas tran q3 integ i(vout) from=80n to=120n
  meas tran i_held avg i(vout) from=180n to=190n

  * Check the run
  let found = (t_end gt 189.9n) and (t_ref gt 125n) and (t_div gt 125n) and (t_refin gt t_ref) and (t_divin gt t_div) and (t_up gt t_refin) and (t_dn gt t_divin) and (t_up lt 135n) and (t_dn lt 135n) and (q ne 1) and (q3 ne 1)
  if not found
    echo "error: run $run stopped at $&t_end s or lost an edge: ref $&t_ref div $&t_div ref in $&t_refin div in $&t_divin up $&t_up dn $&t_dn"
    quit 1
  end
  if ($run = 2) and (abs(t_div - t_ref) gt 0.01p)
    echo "error: run 2 is not at offset 0"
    quit 1
  end
  if abs(q - q3) gt 0.05f
    echo "error: run $run not settled, cycle 3 gives $&q3 C and cycle 4 $&q C"
    quit 1
  end
  let held = (2*$run - 3)*i_held
  if held lt 50u
    echo "error: run $run held no pump current, $&i_held A"
    quit 1
  end

  * Keep run 1's figures
  if $run = 1
    let offset_s = t_div - t_ref
    set q_off = "$&q"
    set i_dn = "$&i_held"
    set offset_s = "$&offset_s"
  end
end

* Average the held UP and DN currents for Icp
let q_zero = q
let q_off = $q_off
let offset_s = $offset_s
let i_up = i_held
let i_dn = -$i_dn
let icp = (i_up + i_dn)/2
let offset_ps = 1e12*offset_s
let q_off_fc = 1e15*q_off
let q_zero_fc = 1e15*q_zero
let icp_up_ua = 1e6*i_up
let icp_dn_ua = 1e6*i_dn
echo "offset_applied_ps = $&offset_ps"
echo "q_offset_fc = $&q_off_fc"
echo "q_zero_fc = $&q_zero_fc"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"

* Report the static offset and the input skew
* input_skew_ps is how much later div_out crosses vdd/2 at the PFD than ref does at offset 0, and
* reads 0 while both inputs are driven and loaded alike.
let pfd_offset_ps = 1e12*q_zero/icp
let input_skew_ps = 1e12*(t_divin - t_refin)
echo "pfd_offset_ps = $&pfd_offset_ps"
echo "input_skew_ps = $&input_skew_ps"

* Report the incremental gain, which offset 0 leaves undefined
if abs(offset_s) gt 0.5p
  let pfd_gain = (q_off - q_zero)/(icp*offset_s)
  echo "pfd_gain = $&pfd_gain"
else
  echo "no pfd_gain at offset 0, where the incremental gain is 0/0"
end

* Report the run's CPU
shell sh $ROOT/scripts/run_cpu.sh
.endc
.end
