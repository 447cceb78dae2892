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
| loop model | model/tulsyn_loop.sv | real-number model of the loop for Verilator, with its parameters from block runs at the same corner |
| control logic | rtl/tulsyn_ctrl.sv | the SoC-side controller: CONTROL and BAND registers, a Gray-coded frequency counter on div_out and a lock detector, on ref_clk |

## Layout of the pump

The pump is one drawn cell, `cp`, 158 by 266 um, drawn by `layout/cp.tcl` from the kit's device generators with explicit wires. The UP source shares a common centroid with the copy that sets the DN gate (PMOS, two units of 100/2 um each, four fingers a unit), and the DN diode with the DN source (NMOS, four units of 25/4 um each), with dummies at the ends of each row. The boosters' and the dummy buffer's input pairs are interdigitated, and guard rings surround the PMOS and NMOS groups. Nets that span rows run on vertical spines at the left, with the switch drives outermost and the dummy node between vdd and vss. The steering switches sit first in the two rows beside the well gap, so their drives are short, and the drives are spaced 2 um apart with UP beside DN. In the extraction of commit 7749f02 (`signoff extract signoff/cp.toml cp`, extracted layout, each net's capacitances summed) each drive carries 20 to 23 fF and 3 fF couples between drives. Every port is labelled on metal in the top cell.

`signoff/cp.toml` signs the cell off with the kit's DRC decks, LVS against `spice/cp.sp` and its leaf cells, and two rows of its own (UP and DN current into 0.9 V, 95 to 105 uA). The extraction keeps every finger of the matched devices as its own device, so each keeps its own mismatch draw. In `signoff/tulsyn.toml` the cell carries its layout, and every bench that holds the whole pump simulates the extracted netlist with its wiring capacitance. boost_loops and cp_buffer open loops between the pump's leaf cells, so they keep those cells on the schematic and load the nets between them with the extracted wiring.

![Layout of the charge pump](doc/cp_layout.png)

## Loop model

`model/tulsyn_loop.sv` is a real-number SystemVerilog model of the loop for Verilator. Its PFD is event-driven with the reset pulse that the PFD's own bench measures, its pump currents are tables against the output voltage with UP on, DN on and both off (so mismatch and leakage are in them), the filter's state (C1, R2 with C2, R3 with C3, and the control buffer's pole) is updated exactly between events by a matrix exponential, each band is a frequency and a Kvco at vdd/2, and the divider counts the VCO's phase with its measured delay. No part of it is fitted to a transistor lock run.

Every bench that runs the model takes its parameters from block runs at its own corner, in the same bench: the extracted pump's currents from a DC sweep, the trimmed band's frequency and Kvco from two settled test-mode readings (vdd/2 and 0.1 V below), the PFD's reset pulse from the PFD deck, the divider's first-edge delay after the release, and the filter's values from two AC runs of the filter loaded by the control buffer and the varactors. The bench writes them to `loop.params` in its run folder, builds the model from source and runs it. The lock bench runs the model from the same trimmed code, start and release as the transistors and prints both lock times, both final control voltages and an estimate of the spur from each run's last microsecond. The spur bench runs the model to steady state (40 us) and takes the larger 25 MHz sideband of the VCO's output from the model's phase over 8 reference periods.

## Control logic

`rtl/tulsyn_ctrl.sv` is the SoC-side controller that the trim and the SoC use: the CONTROL and BAND registers that drive en, test_en and band[2:0], a frequency counter of div_out over a window of 2^WINDOW reference cycles whose count crosses into ref_clk in Gray code, and a lock detector that asserts after four windows in a row within tolerance. `rtl/README.md` has its ports, register map and timing. Its testbench runs it around the loop model with the typical parameters of `tests/cases/loop_typical.params`, its reset test runs in Icarus, and `benches/flow.py` takes it through the stock OpenROAD flow for sky130hd with the slow and fast corners and a 5 % derate.

## Results

Every figure below comes from one CI run: `.ci/run` on a fresh clone of commit 7749f02 with an empty HOME, on 2026-12-23 on this machine (`make test`, SIGNOFF PASS for `signoff/cp.toml` and SIGNOFF OPEN for `signoff/tulsyn.toml`, every failure on `signoff/pending`). The pump is the extracted drawn cell in every bench that holds it whole; the other blocks are schematics with estimated wire loads. Where a row runs at several corners or settings, the table gives the worst figure and where it fell, then the span. The run's own table (spec/table.md) says "on the schematic" for every row, the rows on the extracted pump included.

### Rows of the specification

| Row | Limit | Worst figure (span) | Where | View | State |
|---|---|---|---|---|---|
| lock_typical | 100 ppm or less | -15.0 ppm | tt | schematic, extracted pump | met |
| lock | 100 ppm or less | -39.7 ppm (-39.7 to -11.7) | ss_cold | schematic, extracted pump | met |
| lock_time_stretch (stretch) | 2 us or less | 2.08 us (1.80 to 2.08) | ss_cold | schematic, extracted pump | missed at ss_cold; a stretch row, printed, gates nothing |
| locked_power | 9 mW or less | 5.62 mW | tt | schematic, extracted pump | met |
| phase_margin | 50 deg or more | 56.3 deg (56.3 to 59.9) | ss_hot | schematic, extracted pump's Icp | met |
| bandwidth_typical | 0.9 to 1.1 MHz | 1.062 MHz | tt | as above | met |
| third_pole | 5 or more | 46.9 (46.9 to 100.3) | ss_hot | as above | met |
| cp_mismatch | -4 to 4 %, mean ± 3 sigma, 30 samples | -2.66 % (-2.66 to 1.84) | ss_hot | extracted pump | met |
| boost_up_stability | 60 deg or more | 84.2 deg (84.2 to 88.3) | ff_cold, 1.2 V | leaf cells on the schematic with the extracted wiring as loads | met |
| boost_dn_stability | 60 deg or more | 78.0 deg (78.0 to 87.3) | ff_cold, 1.2 V | as above | met |
| vctrl_range | 0.5 to 1.2 V | 0.750 to 1.117 V | ff_cold, 85 C, 1.89 V (highest) | schematic, extracted pump | met |
| vco_startup | 200 ns or less | 164 ns (53 to 164) | ss_cold, band 0 | schematic | met |
| divider_speed | 1.15 GHz or more | 1.6 GHz (top of the sweep) | ss_hot | schematic | met |
| ref_spur, ref_spur_stretch, model_lock_time | | | | | not built yet (loop model) |
| logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_route | | | | | not built yet (control logic) |

### Own rows

| Row | Limit | Worst figure (span) | Where | View | State |
|---|---|---|---|---|---|
| cp_buffer_stability | 60 deg or more | 77.1 deg (77.1 to 88.9) | ff_cold, 1.2 V | leaf cells, extracted wiring | met |
| test_gate_hold | 5 mV or less | 2.42 mV (0.27 to 2.42) | ss_cold | schematic | met |
| vco_monotonic | no sign change of Kvco | 0 | all corners | schematic | met |
| vco_kvco_low | 0.85 or more | 0.45 (0.45 to 0.57) | ss_hot | schematic | unmet, pending |
| vco_kvco_high | 1.45 or less | 1.55 (1.21 to 1.55) | ff_cold | schematic | unmet, pending |
| loop_kvco | 0.65 to 1.45 | 0.82 (0.82 to 0.96) | ss_cold | schematic | met |
| ctrl_buf_pole | 50 MHz or more | 60.0 MHz (60.0 to 68.3) | ss_cold | schematic | met |
| ctrl_buf_stability | 60 deg or more | 85.0 deg (85.0 to 94.0) | ss_hot, 1.2 V | schematic | met |
| ctrl_replica_stability | 60 deg or more | 101.4 deg (101.4 to 103.8) | ff_cold | schematic | met |
| ctrl_buf_input | 30 fF or less | 24.0 fF (10.3 to 24.0) | ss_cold | schematic | met |
| vctrl_worst_fast | 0.5 to 1.2 V | 0.624 V (0.624 to 0.826) | ss_hot, -40 C, 1.71 V | schematic, extracted pump | met |
| vctrl_worst_slow | 0.5 to 1.2 V | 1.165 V (0.948 to 1.165) | ss_hot, 85 C, 1.89 V | schematic, extracted pump | met |
| pfd_reset | 200 to 350 ps | 202.3 ps (202.3 to 318.1) | ff_cold, offset 0 | PFD schematic into the extracted pump | met |
| pfd_gain | 0.8 to 1.2 | 1.44 (0.93 to 1.44) | ff_cold, -10 ps | as above | unmet, pending |
| pfd_offset | -25 to 25 ps | -48.6 ps (-48.6 to -13.3) | ss_cold | as above | unmet, pending |
| release_phase, release_phase_leak | -2 to 2 ns | 1.47 ns (-0.06 to 1.47); 1.02 ns at ff, 85 C, 1.71 V | ss_cold | schematic, extracted pump | met |
| release_reset | 40 ns or more | 48.4 ns (48.4 to 78.6) | ss_cold | as above | met |
| release_test_count, release_test_idle, release_enable, release_enable_leak | as the rows | 2, 0, 8, 8 | all | as above | met |
| div5_lockup | no stuck start state | 0 | ss_hot | schematic | met |
| vco_buf_duty | 45 to 55 % | 49.6 % | ff_cold | schematic | met |
| vco_buf_load | 50 fF or less | 3.26 fF (1.09 to 3.26) | ff_cold | schematic | met; checked against an .ac admittance and a kit MIM (design review R12) |

The drawn pump's own configuration, `signoff/cp.toml`, gives SIGNOFF PASS in the same run (DRC, LVS, the extraction, pump_up_current and pump_dn_current at the four corners, and its planted fault caught by LVS). The booster fault is caught by boost_up_stability.

The PFD rows failed once the pump was drawn, because its switch-drive nets carried about 45 fF of wiring. The switches now sit beside the well gap with short, spaced drives, and the PFD drives them through tapered inverters with its complementary outputs in step: pfd_reset is met again, while pfd_gain and pfd_offset stay unmet after three recorded attempts, because the detector's earlier flip-flop resets a few picoseconds later than the later one and the legs' switching transients do not cancel at offset 0 (design notes, Dead zone of the PFD into the drawn pump). Both stand on `signoff/pending` with their figures. The same change lengthened the lock time from 1.36 to 1.64 us (bench runs before fe77059 and on 48fc08b) to 1.80 to 2.08 us, so the stretch row misses at ss_cold (design notes).

### Operating point of the typical part

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trimmed band code | 4 | 5 | 5 | 2 |
| locked control voltage from the tuning curve, loop bench | 0.844 V | 0.805 V | 0.787 V | 1.051 V |
| final vctrl of the whole loop, lock bench (mean of the last 10 cycles) | 0.841 V | 0.802 V | 0.785 V | 1.049 V |
| Kvco at the locked voltage | 93.1 MHz/V | 96.1 MHz/V | 82.3 MHz/V | 91.6 MHz/V |
| Icp (mean of UP and DN, extracted pump) | 101.4 uA | 101.9 uA | 99.8 uA | 100.6 uA |
| unity-gain frequency | 1.062 MHz | 1.207 MHz | 0.989 MHz | 0.923 MHz |
| phase margin | 59.9 deg | 56.3 deg | 59.0 deg | 59.5 deg |
| lock time | 1.96 us | 1.92 us | 2.08 us | 1.80 us |
| frequency error at 3 us | -15.0 ppm | -23.1 ppm | -39.7 ppm | -11.7 ppm |

The curve's locked voltage and the whole loop's final vctrl agree within 3.3 mV at every corner (`make agreement` on the same run: +2.6, +3.3, +1.9 and +1.6 mV). `doc/lock_tt.png` is the lock bench's plot at tt from the same run; `make lock` writes it again. `doc/cp_layout.png` is the pump's layout.

### Cost

CPU of one core for each part in the same CI run, which ran one ngspice run a core on 8 cores. The command benches print their own CPU; a deck bench's time is the span from writing its deck to its log's last line.

| Run | CPU at tt | CPU over all its corners and settings |
|---|---|---|
| one trim, stopped after the first code above 25 MHz | 229 to 265 s | 197 to 303 s a trim, 20 trims |
| tuning curve, 0.2 V levels settled 200 ns | 345 to 455 s | 335 to 566 s a curve, 16 curves |
| the 3 us whole-loop run after release | 1053 s | 1014 to 1222 s, 4 runs |
| lock bench (trim and whole loop) | 1313 s | 5386 s |
| loop bench (trim, curve, pump and filter) | 680 s | 2786 s |
| vctrl bench, 4 settings a corner | 2577 s | 7736 s |
| cp_match, 30 samples | 887 s | 3653 s |
| release | 494 s | 2496 s |
| pfd_gain | 511 s | 2050 s |
| vco_tuning | 334 s | 1293 s |
| every other deck bench | 145 s | 760 s |
| CI, `.ci/run` | | 26154 s of user CPU (436 core-minutes), 3366 s wall (56 minutes) |

CI's CPU is not yet back to the first landing's: the review measured the first landing at 231 core-minutes on another machine, and its user CPU on this machine was not recorded. The extracted pump, its 120 extracted Monte Carlo runs and the PFD benches are new since then. The vctrl bench is the largest part: each of its four settings of a process trims again at 27 C and 1.8 V and gives the same code, because benches share no results.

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
| `make records` | runs the loop model's long records at the four corners (lock from every band code, both ends of the trim residual, a reference frequency step, the spur in every band) and the tuning curves of every band at tt; `doc/model_records.md` holds the recorded results |
| `make datasheet` | writes the datasheet's characteristics table and plots from the last `make test` and `make records` |
| `make logic` | runs the control logic's testbench, reset test and flow at typical |

`signoff sim signoff/tulsyn.toml BENCH --corner tt` runs one bench at one corner while you work on a block.

## Trim procedure

`scripts/trim.py` is the production procedure, and every bench that trims calls it. With en = 1 and test_en = 1 the tester drives vtest to vdd/2 and holds it for 15 us before the first reading, because C2 charges through R2 and R3. The band code starts at 0 and steps upward. At each code the divided frequency on div_out is read over one full period after the band settles. The first code above 25 MHz ends the search, and the nearer of it and the code before is kept (code 0 if it is already above). If no code reaches 25 MHz, code 7 is kept and the part is reported out of range.

In simulation the 15 us hold is not run. The run starts from the operating point with every filter node at vdd/2 and the release sequencer's 8-cycle count done, kicks the tank, and lets the part settle for 200 ns, which brings the varactors' gate bias to within about 0.1 % of the frequency the hold would leave. It then steps the band code upward in the same run, settling each code for 40 ns and reading one whole div_out period, and it stops after the first code that reads above 25 MHz, as the tester does. The procedure then takes the readings it asks for.

The tuning curve that the loop and vctrl benches read is taken the same way, with vtest stepped upward from 0.4 V in 0.2 V levels. Each level settles for 200 ns, because a step of vtune moves the varactors' AC-coupled gates with it and they return to their bias with a time constant of about 50 ns. The run ends one level after the highest frequency that the bench reads, and the locked voltage is read from a monotone cubic through the points.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `tulsyn.sp` is the top level |
| benches/ | ngspice decks, and the Python command benches (`lock.py`, `loop.py`, `vctrl.py`, `spur.py`, `supply.py`, the logic's `logic.py`, `logic_reset.py` and `flow.py`, and `model_records.py` and `curves.py` for the records outside CI) |
| scripts/ | the trim procedure, measurements, the whole-macro decks, the block runs that give the loop model its parameters, the model's driver and the datasheet's generator |
| model/ | the loop model and its run bench |
| rtl/, flow/ | the control logic, its testbenches and register map, and its OpenROAD configuration |
| records/ | the configuration of the model's long records, run outside CI |
| layout/ | the Magic script of the pump cell and its plot script |
| signoff/ | the configurations, the locked limits' copy and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest; `tests/cases` holds inputs written for this project, `tests/faults` the planted faults' patches |
| doc/ | the datasheet, the design review table, the design notes, the model's records, the crossing corners and plots |
