# tulsyn

tulsyn is a charge-pump PLL hard macro on SKY130 (sky130A, 1.8 V devices). It multiplies a 25 MHz crystal reference by 40 to a locked 1.000 GHz clock for a microcontroller's serial PHY, and it ships with a production band trim and the procedure that sets it. The loop is type II and third order. Its charge pump holds the UP and DN currents equal across the control range with gain-boosted cascode sources and current steering into a dummy node that a unity-gain buffer holds at the output voltage. Every block is a hand-written SPICE subcircuit in `spice/`, and every figure below comes from ngspice on the kit's transistor models.

```
ref_clk -> ref_buf -> pfd --up/dn--> cp --icp--> loop_filter --vctrl--> ctrl_buf --> vco <-> coil (lp, ln)
             |         ^              ^                 ^                               |
             |         |            bias <- ibias   test gate <- vtest                 vco_buf -> clk_out, clk_out_b
             |         +------ div8 <------ div5 <------------------------------------ (divider branch)
             +--> release (en, test_en) --> resets of pfd, div5, div8        div_out, band[2:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), one domain |
| ref_clk | in | 25 MHz CMOS reference |
| ibias | in | 10 uA bias current sourced into the macro; the pin sits at an NMOS gate-source voltage |
| en | in | 1 runs the PLL; 0 powers it down and resets the PFD and dividers |
| band0, band1, band2 | in | VCO band code, 0 is the lowest frequency |
| test_en | in | 1 connects the control node to vtest and holds the PFD in reset while the dividers run |
| vtest | analog | control-node test pin, driven to vdd/2 during trim |
| lp, ln | analog | tank terminals for the 8 nH coil |
| clk_out, clk_out_b | out | 1 GHz complementary clocks, 50 fF load each |
| div_out | out | 25 MHz divided clock for the frequency counter |

## Blocks

| Block | File | What it does |
|---|---|---|
| ref_buf | spice/ref_buf.sp | squares up ref_clk for the PFD and the release sequencer |
| release | spice/release.sp | holds the PFD and dividers in reset for 8 reference cycles after en; in test mode resets the PFD only; after test_en falls resets the dividers for one reference cycle and frees all three just after a ref_clk rising edge |
| pfd | spice/pfd.sp | tri-state phase-frequency detector with a 200 to 350 ps reset pulse |
| cp | spice/cp.sp and its leaf cells cp_bias, cp_leg_up, cp_leg_dn, cp_boost_up, cp_boost_dn, cp_buffer | 100 uA gain-boosted cascode pump that steers each current to the output or to a dummy node held at the output voltage by a unity-gain buffer |
| loop_filter | spice/loop_filter.sp | C1, R2 with C2, R3 with C3 (kit MIM and poly resistors), and the test gate that connects vtest in test mode |
| ctrl_buf | spice/ctrl_buf.sp | unity-gain buffer with complementary input pairs that drives the varactor wells from vctrl, and three replicas that set the varactors' gate biases at 0.46, 0.64 and 0.82 vdd |
| vco | spice/vco.sp | LC oscillator with cross-coupled low-threshold pairs, three groups of AC-coupled MOS varactors with staggered gate biases, and a 3-bit switched MIM bank |
| coil | spice/coil.sp | lumped model of the 8 nH off-core coil, Q of 10 at 1 GHz |
| vco_buf | spice/vco_buf.sp | clock buffers for clk_out, clk_out_b and the divider |
| div5, div8 | spice/div5.sp, spice/div8.sp | divide-by-40 with reset and no lock-up state |
| bias | spice/bias.sp | mirrors ibias into the pump, VCO and control-buffer bias lines |

## Results

RESULTS

## Using it

You need ngspice, Python 3 with venv, GNU make, the sky130A kit under `PDK_ROOT` and the `signoff` command. signoff is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

These two commands do all the set-up on a fresh machine (a Python environment in `build/venv` with numpy, scipy, control, pytest and matplotlib):

| Command | What it does |
|---|---|
| `make lock` | trims the part at 27 C and 1.8 V, runs the whole loop for 3 us at the typical corner, prints the frequency error, lock time and power, and writes `doc/lock_tt.png` (vctrl and the 10-cycle frequency error against time) |
| `make test` | runs the pytest tests of the trim procedure and the measurements, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`signoff sim signoff/tulsyn.toml BENCH --corner tt` runs one bench at one corner while you work on a block.

## Trim procedure

`scripts/trim.py` is the production procedure, and every bench that trims calls it. With en = 1 and test_en = 1 the tester drives vtest to vdd/2 and holds it for 15 us before the first reading, because C2 charges through R2 and R3. The band code starts at 0 and steps upward. At each code the divided frequency on div_out is read over one full period after the band settles. The first code above 25 MHz ends the search, and the nearer of it and the code before is kept (code 0 if it is already above). If no code reaches 25 MHz, code 7 is kept and the part is reported out of range.

In simulation the 15 us hold is not run. The run starts from the operating point with every filter node at vdd/2 and the release sequencer's 8-cycle count done, kicks the tank, and lets the part settle for 200 ns, which brings the varactors' gate bias to within about 0.1 % of the frequency the hold would leave. It then steps the band code upward in the same run, settling each code for 10 ns and reading one whole div_out period; the procedure takes the readings it asks for.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `tulsyn.sp` is the top level |
| benches/ | ngspice decks, and the Python command benches `lock.py`, `loop.py` and `vctrl.py` |
| scripts/ | the trim procedure, measurements and the whole-macro decks |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| tests/ | pytest; `tests/cases` holds inputs written for this project |
| doc/ | the design review table, the design notes and plots |
