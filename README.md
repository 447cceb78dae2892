# tulsyn

tulsyn is a charge-pump PLL hard macro on SKY130 (sky130A, 1.8 V devices). It multiplies a 25 MHz crystal reference by 40 to a locked 1.000 GHz clock for a microcontroller's serial PHY, and it ships with a production band trim and the procedure that sets it. The loop is type II and third order. Its charge pump holds the UP and DN currents equal across the control range with gain-boosted cascode sources and current steering into a dummy node that a unity-gain buffer holds at the output voltage. Every block is a hand-written SPICE subcircuit in `spice/`, and every figure below comes from ngspice on the kit's transistor models. The charge pump is drawn in Magic, and every bench that holds the whole pump simulates its extracted netlist.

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
| cp | spice/cp.sp and its leaf cells cp_bias, cp_leg_up, cp_leg_dn, cp_boost_up, cp_boost_dn, cp_buffer; drawn by layout/cp.tcl | 100 uA gain-boosted cascode pump that steers each current to the output or to a dummy node held at the output voltage by a unity-gain buffer |
| loop_filter | spice/loop_filter.sp | C1, R2 with C2, R3 with C3 (kit MIM and poly resistors), and the test gate that connects vtest in test mode |
| ctrl_buf | spice/ctrl_buf.sp | unity-gain buffer with complementary input pairs that drives the varactor wells from vctrl, and three replicas that set the varactors' gate biases at 0.46, 0.64 and 0.82 vdd |
| vco | spice/vco.sp | LC oscillator with cross-coupled low-threshold pairs, three groups of AC-coupled MOS varactors with staggered gate biases, and a 3-bit switched MIM bank |
| coil | spice/coil.sp | lumped model of the 8 nH off-core coil, Q of 10 at 1 GHz |
| vco_buf | spice/vco_buf.sp | clock buffers for clk_out, clk_out_b and the divider |
| div5, div8 | spice/div5.sp, spice/div8.sp | divide-by-40 with reset and no lock-up state |
| bias | spice/bias.sp | mirrors ibias into the pump, VCO and control-buffer bias lines |

## Layout of the pump

The pump is one drawn cell, `cp`, 150 by 250 um, drawn by `layout/cp.tcl` from the kit's device generators with explicit wires. The UP source shares a common centroid with the copy that sets the DN gate (PMOS, two units of 100/2 um each, four fingers a unit), and the DN diode with the DN source (NMOS, four units of 25/4 um each), with dummies at the ends of each row. The boosters' and the dummy buffer's input pairs are interdigitated, and guard rings surround the PMOS and NMOS groups. Nets that span rows run on vertical spines at the left, with the switch drives outermost and the dummy node between vdd and vss. Every port is labelled on metal in the top cell.

`signoff/cp.toml` signs the cell off with the kit's DRC decks, LVS against `spice/cp.sp` and its leaf cells, and two rows of its own (UP and DN current into 0.9 V, 95 to 105 uA). The extraction keeps every finger of the matched devices as its own device, so each keeps its own mismatch draw. In `signoff/tulsyn.toml` the cell carries its layout, and every bench that holds the whole pump simulates the extracted netlist with its wiring capacitance. boost_loops and cp_buffer open loops between the pump's leaf cells, so they keep those cells on the schematic and load the nets between them with the extracted wiring.

![Layout of the charge pump](doc/cp_layout.png)

## Results

Every figure below comes from the CI run of 2026-12-23 on commit 90fdcc3 (`signoff run signoff/tulsyn.toml`, the README's test command), on transistor schematics with estimated wire loads; nothing is extracted yet. Where a row runs at several corners or settings, the table gives the worst figure and where it fell, then the span. The verdict of that run is SIGNOFF OPEN: everything that failed stands in `signoff/pending`.

### Rows of the specification

| Row | Limit | Worst figure (span) | Where | View | State |
|---|---|---|---|---|---|
| lock_typical | 100 ppm or less | -2.3 ppm | tt | schematic | met |
| lock | 100 ppm or less | -20.2 ppm (-20.2 to 3.2) | ss_cold | schematic | met |
| lock_time_stretch (stretch) | 2 us or less | 2.08 us (1.64 to 2.08) | ss_cold | schematic | unmet at ss_cold |
| locked_power | 9 mW or less | 5.55 mW | tt | schematic | met |
| phase_margin | 50 deg or more | 52.0 deg (52.0 to 57.8) | ss_hot | schematic | met |
| bandwidth_typical | 0.9 to 1.1 MHz | 1.03 MHz | tt | schematic | met |
| third_pole | 5 or more | 15.8 (15.8 to 70.4) | ss_hot | schematic | met |
| cp_mismatch | -4 to 4 %, mean ± 3 sigma, 30 samples | -3.45 % (-3.45 to 3.26) | ss_hot | schematic (the row asks for extracted layout; the pump is not drawn yet) | met on the schematic |
| boost_up_stability | 60 deg or more | 80.9 deg (80.9 to 86.8) | ff_cold, 1.2 V | schematic | met |
| boost_dn_stability | 60 deg or more | 77.3 deg (77.3 to 87.5) | ff_cold, 1.2 V | schematic | met |
| vctrl_range | 0.5 to 1.2 V | 1.145 V (0.782 to 1.145) | ff_cold, 85 C, 1.89 V | schematic | met |
| vco_startup | 200 ns or less | 164 ns (53 to 164) | ss_cold, band 0 | schematic | met |
| divider_speed | 1.15 GHz or more | 1.6 GHz (top of the sweep) | ss_hot | schematic | met |
| ref_spur, ref_spur_stretch, model_lock_time | | | | | not built yet (loop model) |
| logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_route | | | | | not built yet (control logic) |

### Own rows

| Row | Limit | Worst figure (span) | Where | State |
|---|---|---|---|---|
| cp_buffer_stability | 60 deg or more | 73.4 deg (73.4 to 87.4) | ff_cold, 1.2 V | met |
| test_gate_hold | 5 mV or less | 4.14 mV (0.47 to 4.14) | ss_cold | met |
| vco_monotonic | no sign change of Kvco, 0 V to vdd | 0 | all corners | met |
| vco_kvco_low | 0.85 or more of 100 MHz/V, 0.5 to 1.2 V, bands 0 and 7 | 0.45 (0.45 to 0.57) | ss_hot | unmet, pending |
| vco_kvco_high | 1.45 or less | 1.55 (1.21 to 1.55) | ff_cold | unmet, pending |
| loop_kvco | 0.65 to 1.45 at the locked voltage | 0.88 (0.88 to 0.99) | ff_cold | met |
| ctrl_buf_pole | 50 MHz or more | 60.0 MHz (60.0 to 68.3) | ss_cold | met |
| ctrl_buf_stability | 60 deg or more | 85.0 deg (85.0 to 94.0) | ss_hot, 1.2 V | met |
| ctrl_replica_stability | 60 deg or more | 101.4 deg (101.4 to 103.8) | ff_cold | met |
| ctrl_buf_input | 30 fF or less | 24.0 fF (10.3 to 24.0) | ss_cold | met |
| vctrl_worst_fast | 0.5 to 1.2 V | 0.666 V (0.666 to 0.855) | ss_hot, -40 C, 1.71 V | met |
| vctrl_worst_slow | 0.5 to 1.2 V | 1.210 V (0.976 to 1.210) | ss_hot, 85 C, 1.89 V | unmet, pending |
| pfd_reset | 200 to 350 ps | 201.8 ps (201.8 to 339.6) | ff_cold | met |
| release_phase | -2 to 2 ns | 1.49 ns (-0.04 to 1.49) | ss_cold | met |
| release_reset | 40 ns or more | 48.6 ns (48.6 to 78.8) | ss_cold | met |
| release_test_count | 2 or more div_out edges in test mode | 2 (2 to 3) | tt | met |
| release_test_idle | no PFD pulse in test mode | 0 | all | met |
| release_enable | 8 reference cycles | 8 | all | met |
| div5_lockup | no stuck start state | 0 of 16 | ss_hot | met |
| vco_buf_duty | 45 to 55 % | 49.6 % (49.6 to 50.0) | ff_cold | met |
| vco_buf_load | 50 fF or less | 3.1 fF (0.1 to 3.1) | ff_cold | met; the figure is well below the 9 fF that the buffer's coupling capacitors suggest, and the measure is not yet checked against a second method |

### Operating point of the typical part

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trimmed band code | 4 | 5 | 5 | 2 |
| locked control voltage, 27 C, 1.8 V (loop bench) | 0.875 V | 0.843 V | 0.827 V | 1.076 V |
| Kvco at that voltage | 94.4 MHz/V | 99.5 MHz/V | 88.4 MHz/V | 88.3 MHz/V |
| Icp (UP, DN) | 99.7, 99.8 uA | 100.6, 100.7 uA | 98.0, 98.1 uA | 98.4, 98.6 uA |
| unity-gain frequency | 1.03 MHz | 1.17 MHz | 1.01 MHz | 0.86 MHz |
| lock time (10-cycle mean within 100 ppm) | 1.84 us | 2.00 us | 2.08 us | 1.64 us |
| locked power | 5.55 mW | 5.51 mW | 4.82 mW | 5.15 mW |

`doc/lock_tt.png` is the lock bench's plot at tt: vctrl and the 10-cycle frequency error of the typical part against time. `make lock` runs the same bench and writes the same plot.

### Cost

| Run | CPU of one core at tt |
|---|---|
| one trim (one test-mode run: 200 ns settle, then 8 codes) | 351 s |
| the 3 us whole-loop run after release | 1284 s |
| lock bench (trim and whole loop) | 1641 s (27 min) |
| loop bench (trim, tuning curve, pump, filter) | 598 s |
| vctrl bench, one supply and temperature setting | 822 s on average |
| cp_match, 30 samples | 363 s |
| release, 4 phases | 571 s |
| vco_tuning | 447 s |
| vco_start, 2 bands | 127 s |
| pfd, 3 offsets | 20 s |
| boost_loops, cp_buffer, ctrl_buf, ctrl_buf_loop, ctrl_buf_replica_loop, filter_ac, vco_buf | 5 s or less each |
| CI (`.ci/run`, 8 cores, apt and pip included) | 3401 s (57 min), over the 30-minute aim and inside the 120-minute limit |

The command benches print their own CPU time; the deck benches' times are the span from writing the deck to the log's last line, read from the run folders of the same run with 8 runs sharing 8 cores. The plan asked for a trim under one core-minute and trim plus the whole loop under 20; the trim takes about 6 core-minutes and the lock bench 27, because the trim now settles the varactors' gate bias for 200 ns and each code for 40 ns (design notes).

## Using it

You need ngspice, Magic, Python 3 with venv, GNU make, the sky130A kit under `PDK_ROOT` and the `signoff` command. signoff is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

These two commands do all the set-up on a fresh machine (a Python environment in `build/venv` with numpy, scipy, control, pytest and matplotlib):

| Command | What it does |
|---|---|
| `make lock` | trims the part at 27 C and 1.8 V, runs the whole loop for 3 us at the typical corner, prints the frequency error, lock time and power, and writes `doc/lock_tt.png` (vctrl and the 10-cycle frequency error against time) |
| `make test` | runs the pytest tests of the trim procedure and the measurements, draws the pump (`make layout`), then runs `signoff run` on each configuration in `signoff/` (`tulsyn.toml` for the macro, `cp.toml` for the drawn pump's DRC, LVS and its own rows), then prints `signoff/pending` |

Other targets serve the design work and are not run by CI:

| Command | What it does |
|---|---|
| `make layout` | draws the pump with Magic from `layout/cp.tcl` into `build/layout/cp.gds` |
| `make layout-plot` | writes `doc/cp_layout.png` from that GDS |
| `make agreement` | prints the tuning curve's locked voltage (loop bench) against the whole loop's final vctrl (lock bench) at every corner, from the last `make test` |
| `make crossings` | runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`; `doc/corners.md` holds the recorded results |

`signoff sim signoff/tulsyn.toml BENCH --corner tt` runs one bench at one corner while you work on a block.

## Trim procedure

`scripts/trim.py` is the production procedure, and every bench that trims calls it. With en = 1 and test_en = 1 the tester drives vtest to vdd/2 and holds it for 15 us before the first reading, because C2 charges through R2 and R3. The band code starts at 0 and steps upward. At each code the divided frequency on div_out is read over one full period after the band settles. The first code above 25 MHz ends the search, and the nearer of it and the code before is kept (code 0 if it is already above). If no code reaches 25 MHz, code 7 is kept and the part is reported out of range.

In simulation the 15 us hold is not run. The run starts from the operating point with every filter node at vdd/2 and the release sequencer's 8-cycle count done, kicks the tank, and lets the part settle for 200 ns, which brings the varactors' gate bias to within about 0.1 % of the frequency the hold would leave. It then steps the band code upward in the same run, settling each code for 40 ns and reading one whole div_out period, and it stops after the first code that reads above 25 MHz, as the tester does. The procedure then takes the readings it asks for.

The tuning curve that the loop and vctrl benches read is taken the same way, with vtest stepped upward from 0.4 V in 0.2 V levels. Each level settles for 200 ns, because a step of vtune moves the varactors' AC-coupled gates with it and they return to their bias with a time constant of about 50 ns. The run ends one level after the highest frequency that the bench reads, and the locked voltage is read from a monotone cubic through the points.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `tulsyn.sp` is the top level |
| benches/ | ngspice decks, and the Python command benches `lock.py`, `loop.py` and `vctrl.py` |
| scripts/ | the trim procedure, measurements and the whole-macro decks |
| layout/ | the Magic script of the pump cell and its plot script |
| signoff/ | the configurations, the locked limits' copy and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest; `tests/cases` holds inputs written for this project, `tests/faults` the planted faults' patches |
| doc/ | the design review table, the design notes and plots |
