# tulsyn

tulsyn is a charge-pump PLL hard macro on SKY130 (sky130A, 1.8 V devices). It multiplies a 25 MHz crystal reference by 40 to a locked 1.000 GHz clock for a microcontroller's serial PHY, and it ships with a production band trim and the procedure that sets it. The loop is type II and third order. Its charge pump holds the UP and DN currents equal across the control range with gain-boosted cascode sources and current steering into a dummy node that a unity-gain buffer holds at the output voltage. Every block is a hand-written SPICE subcircuit in `spice/`, and every figure below comes from ngspice on the kit's transistor models. The charge pump is drawn in Magic, and every bench that holds the whole pump simulates its extracted netlist. The clock buffer and the divide-by-5 are drawn too and signed off on their own. The VCO core is drawn but not signed off, because its own configuration misses vco_cell_band4, and the macro's benches simulate the schematics of all three.

```
ref_clk -> ref_buf -> pfd --up/dn--> cp --icp--> loop_filter --vctrl--> ctrl_buf --> vco <-> coil (lp, ln)
             |         ^              ^                 ^                               |
             |         |            bias <- ibias   test gate <- vtest                 vco_buf -> clk_out, clk_out_b
             |         +------ div8 <------ div5 <------------------------------------ (divider branch)
             +--> release (en, test_en) --> resets of pfd, div5, div8        div_out, band[2:0]
```

## Results

Every figure below comes from the fresh-clone CI run of commit cbbe0a6 (`.ci/run` with an empty HOME, in a folder beside the project's documents, started on 2026-12-25 at 09:45 UTC, exit 0, SIGNOFF PASS for the configurations of the pump, vco_buf and div5, SIGNOFF OPEN for those of the macro and the VCO core, with every failure on the pending list). Against the CI run of commit c2b8d3e the release sequencer's counter now stops once ready is set, the clock buffer's input stages and squarers are 1.5 times as wide, and the VCO's capacitors are drawn in units, so the lock figures, the control voltages, vco_startup, vco_buf_load and the spur moved, and lock_time_stretch is now met at every corner (design notes, Half-reference line from the release counter and The buffer at the weakest swing, drawn).

The pump is the extracted drawn cell in every bench that holds it whole. The other blocks are schematics with estimated wire loads on the top-level nets and on the inner nets of div5, div8, pfd, vco_buf and release. The model's rows come from the loop model with parameters from block runs at the same corner. Where a row runs at several corners or settings, the table gives the worst figure and where it fell, then the span. signoff's own table (spec/table.md) says "on the schematic" for every transistor row, the rows on the extracted pump included, because it labels a row so whenever any block of its bench has no layout (pending row table_view_label).

### Rows of the specification

| Row | Limit | Worst figure (span) | Where | View | State |
|---|---|---|---|---|---|
| lock_typical | 100 ppm or less | -12.3 ppm | tt | schematic, extracted pump | met |
| lock | 100 ppm or less | -15.5 ppm (-15.5 to 0.1) | ss_hot | schematic, extracted pump | met |
| lock_time_stretch (stretch) | 2 us or less | 1.84 us (1.72 to 1.84) | tt | schematic, extracted pump | met |
| locked_power | 9 mW or less | 5.71 mW | tt | schematic, extracted pump | met |
| phase_margin | 50 deg or more | 56.4 deg (56.4 to 59.9) | ss_hot | schematic, extracted pump's Icp | met |
| bandwidth_typical | 0.9 to 1.1 MHz | 1.071 MHz | tt | as above | met |
| third_pole | 5 or more | 47.5 (47.5 to 100.2) | ss_hot | as above | met |
| cp_mismatch | -4 to 4 %, mean ± 3 sigma, 30 samples | -2.66 % (-2.66 to 1.84) | ss_hot | extracted pump | met |
| boost_up_stability | 60 deg or more | 84.2 deg (84.2 to 88.3) | ff_cold, 1.2 V | leaf cells on the schematic with the extracted wiring as loads | met |
| boost_dn_stability | 60 deg or more | 78.0 deg (78.0 to 87.3) | ff_cold, 1.2 V | as above | met |
| vctrl_range | 0.5 to 1.2 V | 0.765 to 1.124 V | ff_cold, 85 C, 1.89 V (highest) | schematic in test mode | met |
| vco_startup | 200 ns or less | 166 ns (52 to 166) | ss_cold, band 0 | schematic | met |
| divider_speed | 1.15 GHz or more | 2.025 GHz (div5 miscounts at 2.05 GHz) | ss_hot | schematic | met |
| ref_spur | -50 dBc or less | -81.4 dBc (-94.0 to -81.4) | ff_cold | loop model with the switching charge, extracted pump's parameters | met |
| ref_spur_stretch (stretch) | -60 dBc or less | as ref_spur | ff_cold | as above | met |
| model_lock_time | 20 % or less | 4.4 % (1.92 us against 1.84 us) | tt | loop model against schematic, extracted pump | met |
| logic_bench | no failure | 0 | | RTL around the loop model, typical parameters | met |
| logic_reset | no unknown output | 0 | | RTL in Icarus | met |
| logic_slack_slow | 0 ns or more | 0.384 ns (hold; setup 21.1 ns) | ss, 100 C, 1.60 V, 5 % derate | routed sky130hd netlist | met |
| logic_slack_fast | 0 ns or more | 0.188 ns (hold; setup 23.1 ns) | ff, -40 C, 1.95 V, 5 % derate | routed sky130hd netlist | met |
| logic_route | no violation | 0 | | routed sky130hd layout | met |

The model's spur counts the pump's switching charge, measured at each corner on the PFD into the extracted pump (Loop model). A 6 us transistor record of the whole loop at tt reads -95.8 dBc from vtune through the share of Kvco that acts at 25 MHz and -93.9 dBc through the static Kvco that the model uses, 4.3 dB below the model's -89.6 dBc from the same parameters (`make spur-record`, doc/model_records.md). The lock bench's estimates from the last microsecond of a 3 us run, still settling, read -79.2 to -63.9 dBc from the transistors' vtune and -80.5 to -58.9 dBc from the model's.

### Own rows

| Row | Limit | Worst figure (span) | Where | View | State |
|---|---|---|---|---|---|
| model_vctrl | -10 to 10 mV | -9.9 mV (-9.9 to -4.1) | ss_cold | loop model against schematic, extracted pump | met, with 0.06 mV to spare |
| model_static_offset | -5 to 5 ps | 29.1 ps (7.3 to 29.1) | ss_cold | loop model with the switching charge against schematic, extracted pump | unmet, pending |
| spur_half_ref | -50 dBc or less | -69.5 dBc (-112.3 to -69.5) | ff_cold | schematic, extracted pump | met |
| trim_margin | 3.1 % or more | 6.1 % (6.1 to 10.0) | ff_cold | schematic in test mode | met |
| powerdown_current | 10 uA or less | 6.49 uA (4.41 to 6.49) | ff_cold | schematic, extracted pump; ref_clk running and a 1 GOhm shunt from every node to ground | met with the shunt; without it the limit fails at ff_cold, because div5's dynamic nodes float with en low (pending) |
| supply_pushing | -200 to 200 MHz/V | -71.2 MHz/V (-71.2 to -62.0) | tt, 1.75 to 1.85 V | schematic in test mode | met |
| cp_buffer_stability | 60 deg or more | 77.1 deg (77.1 to 88.9) | ff_cold, 1.2 V | leaf cells, extracted wiring | met |
| test_gate_hold | 5 mV or less | 2.42 mV (0.27 to 2.42) | ss_cold | schematic | met |
| vco_monotonic | no sign change of Kvco | 0 | all corners | schematic | met |
| vco_kvco_low | 0.85 or more | 0.45 (0.45 to 0.57) | ss_hot | schematic | unmet, pending |
| vco_kvco_high | 1.45 or less | 1.54 (1.20 to 1.54) | ff_cold | schematic | unmet, pending |
| loop_kvco | 0.65 to 1.45 | 0.83 (0.83 to 0.96) | ss_cold | schematic | met |
| ctrl_buf_pole | 50 MHz or more | 59.9 MHz (59.9 to 68.2) | ss_cold | schematic | met |
| ctrl_buf_stability | 60 deg or more | 85.0 deg (85.0 to 94.0) | ss_hot, 1.2 V | schematic | met |
| ctrl_replica_stability | 60 deg or more | 101.4 deg (101.4 to 103.8) | ff_cold | schematic | met |
| ctrl_buf_input | 30 fF or less | 24.0 fF (10.3 to 24.0) | ss_cold | schematic | met |
| vctrl_worst_fast | 0.5 to 1.2 V | 0.626 V (0.626 to 0.826) | ss_hot, -40 C, 1.71 V | schematic in test mode | met |
| vctrl_worst_slow | 0.5 to 1.2 V | 1.165 V (0.948 to 1.165) | ss_hot, 85 C, 1.89 V | schematic in test mode | met |
| pfd_reset | 200 to 350 ps | 209.1 ps (209.1 to 330.8) | ff_cold, offset 0 | PFD schematic into the extracted pump | met |
| pfd_gain | 0.8 to 1.2 | 1.38 (0.98 to 1.38) | ff_cold, 10 ps | as above | unmet, pending |
| pfd_offset | -25 to 25 ps | -40.8 ps (-40.8 to -13.9) | ss_cold | as above | unmet, pending |
| release_phase, release_phase_leak | -2 to 2 ns | 1.64 ns (0.05 to 1.64); 1.15 ns at ff, 85 C, 1.71 V | ss_cold, phase 1 | schematic, extracted pump | met |
| release_reset | 40 ns or more | 48.5 ns (48.5 to 78.7) | ss_cold | as above | met |
| release_test_count, release_test_idle, release_enable, release_enable_leak | as the rows | 2, 0, 8, 8 | all | as above | met |
| div5_lockup | no stuck start state | 0 | ss_hot | schematic | met |
| vco_buf_duty | 45 to 55 % | 49.5 % (49.5 to 49.9) | ss_hot | schematic | met |
| vco_buf_load | 50 fF or less | 5.19 fF (2.80 to 5.19) | ff_cold | schematic | met; checked against an .ac admittance and a kit MIM (design review R12) |

The vctrl bench and the supply pushing read the part on the test-mode top level (Trim in simulation), where the PFD, the pump and the release sequencer are idle and only their loads are kept, so these rows hold no pump. supply_pushing reads the VCO at 0.9 V in band 4 between 1.75 and 1.85 V.

The drawn pump's own configuration, `signoff/cp.toml`, gives SIGNOFF PASS in the same run (DRC, LVS, the extraction, pump_up_current and pump_dn_current at the four corners, and its planted layout slip caught by LVS). The fault check of `signoff/tulsyn.toml` caught its three planted faults in that run: the booster's compensation moved to the folding node by boost_up_stability, the PFD's long NAND device by pfd_reset, and one Gray bit of the controller by logic_bench. The PFD fault also moves the loop model's spur (design notes, The PFD fault and the loop model).

model_static_offset misses at every corner after one recorded attempt: at 3 us both runs are still in the slow tail of the closed-loop pole beside the filter's zero, and the transistors' tail closes more slowly than the model's (design notes, Phase at the PFD's inputs, model against transistors). spur_half_ref came from the release sequencer's counter, which kept toggling on the reference after release; the counter now stops once ready is set (design notes, Half-reference line from the release counter). pfd_gain and pfd_offset stay unmet after three recorded attempts, because the detector's earlier flip-flop resets a few picoseconds later than the later one and the legs' switching transients do not cancel at offset 0 (design notes, Dead zone of the PFD into the drawn pump); vco_kvco_low and vco_kvco_high stay unmet because a fixed varactor gives band 7 about 1.7x the Kvco of band 0. These five stand on `signoff/pending` with their figures, and so does vco_cell_band4 of the VCO core's own configuration (Layout of the 1 GHz path). model_vctrl holds with 0.06 mV to spare at ss_cold, where the part locks 45 mV below the voltage at which the model's band line is read.

### Operating point of the typical part

Loop and lock benches of the same run.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trimmed band code | 4 | 5 | 5 | 2 |
| locked control voltage from the tuning curve, loop bench | 0.858 V | 0.829 V | 0.816 V | 1.057 V |
| final vctrl of the whole loop, lock bench (mean of the last 10 cycles) | 0.856 V | 0.825 V | 0.811 V | 1.056 V |
| final vctrl of the loop model from the same start | 0.850 V | 0.816 V | 0.801 V | 1.052 V |
| Kvco at the locked voltage | 94.0 MHz/V | 96.1 MHz/V | 82.8 MHz/V | 91.7 MHz/V |
| Icp (mean of UP and DN, extracted pump) | 101.4 uA | 102.0 uA | 99.8 uA | 100.6 uA |
| phase margin | 59.9 deg | 56.4 deg | 59.0 deg | 59.5 deg |
| lock time, transistors | 1.84 us | 1.72 us | 1.80 us | 1.80 us |
| lock time, loop model | 1.92 us | 1.92 us | 2.16 us | 1.76 us |
| frequency error at 3 us, transistors | -12.3 ppm | -15.5 ppm | -13.1 ppm | 0.1 ppm |
| reference spur, loop model at steady state (spur bench) | -90.0 dBc | -94.0 dBc | -81.8 dBc | -81.4 dBc |
| switching charge over one reference period beyond the pump's tables | -0.74 fC | -0.90 fC | -1.76 fC | -2.94 fC |
| phase of div_out against ref at the PFD, end of the 3 us run, transistors | -12.0 ps | -32.3 ps | -29.8 ps | 20.6 ps |
| the same, loop model | -0.2 ps | -16.1 ps | -7.9 ps | 29.3 ps |
| half-reference sideband from vtune, last 0.96 us of the 3 us run, counter stopped once ready is set | -74.1 dBc | -100.4 dBc | -112.3 dBc | -69.5 dBc |

`doc/lock_tt.png` is the lock bench's plot at tt, with the loop model's run beside the transistors'. `make datasheet` copies it from the run that it reads, and `make lock` writes its own plot to `build/lock/lock_tt.png`. `doc/cp_layout.png` is the pump's layout, and the datasheet (`doc/datasheet.md`) has the rest of the plots.

### Cost

`.ci/run` prints the CPU of every bench run from the run's own log, most costly first. In the fresh-clone CI run of commit cbbe0a6 above `make test` took 3609 s of wall time (60.1 minutes) and 25613 s of user plus 130 s of system CPU (429 core-minutes) on 8 cores, against 47.9 minutes and 349 core-minutes in the CI run of commit 599340c. The aim of 40 minutes and 300 core-minutes is not met (pending row ci_cost). The machine ran slower in that run: the two benches that hold no circuit of the macro took more CPU than in the run of commit 599340c (flow 353 s against 291 s, the controller's testbench 76 s against 55 s), and so did the lock bench's 3 us run (1767 to 2050 s against 1267 to 1437 s) with only the sequencer's two added devices and the wider clock buffer in it. The levers measured side by side on one deck (design notes, CI's cost cut lever by lever) cut pfd_gain 1.26x and vco_start 1.83x; the loop bench now reads every band code for trim_margin.

| Bench | Runs | CPU over all runs | Longest run | What a run holds |
|---|---|---|---|---|
| lock | 4 | 9905 s | 2650 s | trim of the whole macro 367 to 464 s, the 3 us whole-loop run 1767 to 2050 s, the model's block runs with the switching charge about 200 s |
| release | 17 | 3912 s | 377 s | 720 ns of the release sequencer, dividers, PFD and pump |
| vctrl | 12 | 3662 s | 348 s | trim and the tuning curve on the test-mode top level |
| pfd_gain | 28 | 2263 s | 94 s | two 190 ns runs of the PFD into the pump, one of them at offset 0 |
| spur | 4 | 1373 s | 355 s | trim, the model's block runs with the switching charge and 40 us of the model |
| loop | 4 | 1362 s | 369 s | trim of every band code and the tuning curve |
| vco_tuning | 4 | 955 s | 248 s | 40 settled readings of the VCO alone |
| vco_start | 8 | 360 s | 48 s | |
| flow | 1 | 353 s | 353 s | the control logic through OpenROAD |
| supply | 4 | 284 s | 82 s | power-down current and pushing |
| divider | 1 | 192 s | 192 s | |
| cp_match | 120 | 162 s | 1.8 s | |
| every other bench, the drawn cells' own rows and the faults | 88 | 620 s | 76 s (the controller's testbench) | |

The fresh-clone CI run of commit 6407f23, with the same circuits and benches and the documents changed, took 88.2 minutes and 633 core-minutes on a machine that ran the flow bench in 531 s against 353 s above; its longest runs were lock 3562 s, loop 614 s, release 614 s, flow 531 s, spur 527 s and vctrl 477 s. Every bench's time limit is at least twice its longest run in that slower run: lock 120 minutes, loop 25, vctrl, spur and flow 20, supply 10, and every deck bench the 30 minutes that signoff gives a run.

## Using it

You need ngspice, Magic, Python 3 with venv, GNU make, Verilator 5.046 or later (5.032 stops the controller's testbench), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT` and the `signoff` command. signoff is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`.

These two commands do all the set-up on a fresh machine (a Python environment in `build/venv` with numpy, scipy, control, pytest and matplotlib):

| Command | What it does |
|---|---|
| `make lock` | trims the part at 27 C and 1.8 V, runs the whole loop for 3 us at the typical corner, prints the frequency error, lock time and power, and writes `build/lock/lock_tt.png` (vctrl and the 10-cycle frequency error against time); it draws the pump first |
| `make test` | runs the pytest tests of the trim procedure and the measurements, draws the pump (`make layout`), then runs `signoff run` on each configuration in `signoff/` (`tulsyn.toml` for the macro, and `cp.toml`, `vco.toml`, `vco_buf.toml` and `div5.toml` for each drawn cell's DRC, LVS and its own rows), then prints `signoff/pending` |

Other targets serve the design work and are not run by CI:

| Command | What it does |
|---|---|
| `make layout` | draws every drawn cell with Magic from `layout/CELL.tcl` into `build/layout/CELL.gds`, and writes the schematics of vco_buf and div5 without their estimated wire loads for their own LVS |
| `make layout-plot` | writes `doc/CELL_layout.png` of each drawn cell from its GDS |
| `make agreement` | prints the tuning curve's locked voltage (loop bench) against the whole loop's final vctrl (lock bench) at every corner, from the last `make test` |
| `make crossings` | runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`; `doc/corners.md` holds the recorded results |
| `make records` | runs the loop model's long records at the four corners (lock from every band code, both ends of the trim residual, a reference frequency step, the spur in every band) and the tuning curves of every band at tt; `doc/model_records.md` holds the recorded results |
| `make model` | builds the loop model once with Verilator into `build/model`, as `make test` and `make lock` do before their benches |
| `make spur-record` | runs the whole loop at tt for 6 us after the release without the node shunt and reads the sidebands from 1 to 100 MHz from clk_out's time-interval error and from vtune, beside the loop model's spur (about 40 minutes of one core; `RECORD_AT="--at max_step=10p --at reltol=1e-4"` for a finer record, about 80); `doc/model_records.md` holds the recorded results |
| `make test-mode-check` | reads every band code on the whole macro and on the test-mode top level at tt and ss_cold, and prints the largest difference |
| `make datasheet` | writes the datasheet's characteristics table and plots from the last `make test` and `make records`, and copies that run's lock plot at tt to `doc/lock_tt.png` |
| `make logic` | runs the control logic's testbench, reset test and flow at typical |

`signoff sim signoff/tulsyn.toml BENCH --corner tt` runs one bench at one corner while you work on a block.

## Blocks

| Block | File | What it does |
|---|---|---|
| ref_buf | spice/ref_buf.sp | squares up ref_clk for the PFD and the release sequencer |
| release | spice/release.sp | holds the PFD and dividers in reset for 8 reference cycles after en; in test mode resets the PFD only; after test_en falls resets the dividers for one reference cycle and frees all three just after a ref_clk rising edge |
| pfd | spice/pfd.sp | tri-state phase-frequency detector with a 200 to 350 ps reset pulse |
| cp | spice/cp.sp and its leaf cells cp_bias, cp_leg_up, cp_leg_dn, cp_boost_up, cp_boost_dn, cp_buffer; drawn by layout/cp.tcl | 100 uA gain-boosted cascode pump that steers each current to the output or to a dummy node held at the output voltage by a unity-gain buffer |
| loop_filter | spice/loop_filter.sp | C1, R2 with C2, R3 with C3 (kit MIM and poly resistors), and the test gate that connects vtest in test mode |
| ctrl_buf | spice/ctrl_buf.sp | unity-gain buffer with complementary input pairs that drives the varactor wells from vctrl, and three replicas that set the varactors' gate biases at 0.46, 0.64 and 0.82 vdd |
| vco | spice/vco.sp; drawn by layout/vco.tcl | LC oscillator with cross-coupled low-threshold pairs, three groups of AC-coupled MOS varactors with staggered gate biases, and a 3-bit switched MIM bank |
| coil | spice/coil.sp | lumped model of the 8 nH off-core coil, Q of 10 at 1 GHz |
| vco_buf | spice/vco_buf.sp; drawn by layout/vco_buf.tcl | clock buffers for clk_out, clk_out_b and the divider |
| div5, div8 | spice/div5.sp, drawn by layout/div5.tcl; spice/div8.sp | divide-by-40 with reset and no lock-up state |
| bias | spice/bias.sp | mirrors ibias into the pump, VCO and control-buffer bias lines |
| loop model | model/tulsyn_loop.sv and its parameter reader model/tulsyn_loop_params.svh | real-number model of the loop for Verilator, with its parameters from block runs at the same corner |
| control logic | rtl/tulsyn_ctrl.sv | the SoC-side controller: CONTROL and BAND registers, a Gray-coded frequency counter on div_out and a lock detector, on ref_clk |

The pins, operating conditions, electrical characteristics, the production trim procedure and the controller's register map are given in the datasheet (`doc/datasheet.md`).

## Layout of the pump

The pump is one drawn cell, `cp`, 158 by 266 um, drawn by `layout/cp.tcl` from the kit's device generators with explicit wires. The UP source shares a common centroid with the copy that sets the DN gate (PMOS, two units of 100/2 um each, four fingers a unit), and the DN diode with the DN source (NMOS, four units of 25/4 um each), with dummies at the ends of each row. The boosters' and the dummy buffer's input pairs are interdigitated, and guard rings surround the PMOS and NMOS groups. Nets that span rows run on vertical spines at the left, with the switch drives outermost and the dummy node between vdd and vss. The steering switches sit first in the two rows beside the well gap, so their drives are short, and the drives are spaced 2 um apart with UP beside DN. In the extraction of commit 7749f02 (`signoff extract signoff/cp.toml cp`, extracted layout, each net's capacitances summed) each drive carries 20 to 23 fF and 3 fF couples between drives. Every port is labelled on metal in the top cell.

`signoff/cp.toml` signs the cell off with the kit's DRC decks, LVS against `spice/cp.sp` and its leaf cells, and two rows of its own (UP and DN current into 0.9 V, 95 to 105 uA). The extraction keeps every finger of the matched devices as its own device, so each keeps its own mismatch draw. In `signoff/tulsyn.toml` the cell carries its layout, and every bench that holds the whole pump simulates the extracted netlist with its wiring capacitance. boost_loops and cp_buffer open loops between the pump's leaf cells, so they keep those cells on the schematic and load the nets between them with the extracted wiring.

![Layout of the charge pump](doc/cp_layout.png)

## Layout of the 1 GHz path

The VCO core, the clock buffer and the divide-by-5 are drawn the same way, each by its own script with explicit wires (vco and vco_buf from the kit's device generators, div5 from painted diffusion, poly and contacts), and each has a configuration of its own in `signoff/` with the kit's DRC, LVS against its schematic and its own rows on the cell alone.

| Cell | Size | Drawing | Own rows |
|---|---|---|---|
| vco | 226.5 by 354.7 um | mirrored about the axis between lp and ln; the cross-coupled pairs in common centroid (P N N P, N P P N) with dummies, the tail split on the axis, each bank switch on the axis between its capacitors, lp and ln on 10 um metal 5 straps to two pins at the top edge | vco_cell_band4 (band 4 within 3 % of the schematic, tt), tank_asymmetry (lp against ln, at most 1 %) |
| vco_buf | 39.9 by 32.3 um | two mirrored halves with their NMOS at the axis, each inverter's devices facing one channel, lp and ln entering on metal 4 beside the axis | buffer_duty (45 to 55 % into 50 fF) |
| div5 | 16.5 by 45.3 um | one row a flop, every series stack one diffusion strip, the clock between vss and vdd tracks away from the dynamic nodes | div5_speed (at least 1.15 GHz) |

The extraction keeps every finger as its own device, and the kit's varactor model carries its body resistance per instance, so a finger-by-finger core reads a tank loss that the layout does not have (a core Q of 359 against 135 with the fingers joined). `scripts/join_fingers.py` joins the core's fingers back into the schematic's devices, keeping Magic's capacitors, for the macro's benches; no make target runs it until the macro holds the core (design notes, Fingers of the extraction, where the figures and their run are given). The macro's benches do not hold the three drawn cells yet, and the drawn core is the only layout of the VCO. As drawn, it leaves every band of the ss process below 1.000 GHz at the trim's conditions, so the trim finds no code at ss and reports the part out of range, and trim_margin fails at tt and ss. With the drawn core in the macro, bandwidth_typical and lock_time_stretch fail at tt, and the drawn clock buffer and divide-by-5 move release_phase past its limit at ss_cold. The core's bands are to be re-centred on its extraction and the dividers' release timing mended before the three cells go in (design notes, The drawn core in the macro; drawn_path_in_macro on `signoff/pending`).

![Layout of the VCO core](doc/vco_layout.png)
![Layout of the clock buffer](doc/vco_buf_layout.png)
![Layout of the divide-by-5](doc/div5_layout.png)

## Loop model

`model/tulsyn_loop.sv` is a real-number SystemVerilog model of the loop for Verilator. Its PFD is event-driven with the reset pulse that the PFD's own bench measures, its pump currents are tables against the output voltage with UP on, DN on and both off (so mismatch and leakage are in them), the filter's state (C1, R2 with C2, R3 with C3, and the control buffer's pole) is updated exactly between events by a matrix exponential, each band is a frequency and a Kvco at vdd/2, and the divider counts the VCO's phase with its measured delay. No part of it is fitted to a transistor lock run.

The pump's switching charge is added to those tables. At each PFD event (the later of the two edges, where the reset starts) the model puts a train of charges on C1 over the next reference period: the drawn pump's current when the PFD drives it with equal edges, its output held at the locked voltage, less the tables' current for the same ideal pulses. The train holds the width difference of the PFD's outputs, the legs' switching transients and the recovery of the cascode and dummy nodes, summed into 25 ps bins through the first 2 ns, 100 ps bins to 6 ns and 1 ns bins to the end of the period.

Every bench that runs the model takes its parameters from block runs at its own corner, in the same bench: the extracted pump's currents from a DC sweep, the trimmed band's frequency and Kvco from two settled test-mode readings (vdd/2 and 0.1 V below), the PFD's reset pulse from the PFD's testbench (`benches/pfd_tb.sp`), the switching charge from the PFD into the extracted pump (the netlist of `benches/parts/pfd_pump.sp`, which pfd_gain also runs), the divider's first-edge delay after the release, and the filter's values from two AC runs of the filter loaded by the control buffer and the varactors. The bench writes them to `loop.params` in its run folder and runs the model that `make model` built from source. The lock bench runs the model from the same trimmed code, start and release as the transistors and prints both lock times, both final control voltages, the phase of div_out against ref at the PFD's inputs over the last 10 reference cycles (model_static_offset compares the two) and an estimate of the spur from each run's last microsecond. The spur bench runs the model to steady state (40 us) and takes the larger 25 MHz sideband of the VCO's output from the model's phase over 8 reference periods.

## Control logic

`rtl/tulsyn_ctrl.sv` is the SoC-side controller that the trim and the SoC use: the CONTROL and BAND registers that drive en, test_en and band[2:0], a frequency counter of div_out over a window of 2^WINDOW reference cycles whose count crosses into ref_clk in Gray code, and a lock detector that asserts after four windows in a row within tolerance. `rtl/README.md` has its ports, register map and timing. Its testbench runs it around the loop model with the typical parameters of `tests/cases/loop_typical.params`, its reset test runs in Icarus, and `benches/flow.py` takes it through the stock OpenROAD flow for sky130hd with the slow and fast corners and a 5 % derate.

## Trim in simulation

`scripts/trim.py` is the production procedure of the datasheet, and every bench that trims calls it. In simulation the tester's 15 us hold at vdd/2 is not run. The run starts from the operating point with every filter node at vdd/2 and the release sequencer's 8-cycle count done, kicks the tank, and lets the part settle for 200 ns, which brings the varactors' gate bias to within about 0.1 % of the frequency the hold would leave. It then steps the band code upward in the same run, settling each code for 40 ns and reading one whole div_out period, and it stops after the first code that reads above 25 MHz, as the tester does. The procedure then takes the readings it asks for.

The lock bench trims the whole macro. Every other test-mode reading (the trims of the loop, vctrl and spur benches, the tuning curves, the loop model's band table and the supply pushing) runs on a test-mode top level that `scripts/pll.py` writes from `spice/tulsyn.sp`: it leaves out the blocks that are idle in test mode (the PFD held in reset, the idle pump, the release sequencer and the reference buffer that clocks them) and keeps their loads (the pump's reference diode on ib_cp, the sequencer's test-mode stack holding rst_div low, the PFD's gates on div_out). It read every band code within 13 ppm of the whole macro at tt and within 3 ppm at ss_cold, at about a third of the CPU (design notes, CI's cost cut lever by lever); `make test-mode-check` repeats that comparison.

The tuning curve that the loop and vctrl benches read is taken the same way, with vtest stepped upward from 0.4 V in 0.2 V levels. Each level settles for 200 ns, because a step of vtune moves the varactors' AC-coupled gates with it and they return to their bias with a time constant of about 50 ns. The run ends one level after the highest frequency that the bench reads, and the locked voltage is read from a monotone cubic through the points.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `tulsyn.sp` is the top level |
| benches/ | ngspice decks (a deck named after a block ends in `_tb`, such as `pfd_tb.sp`), the parts that several decks include (`benches/parts/`), and the Python command benches (`lock.py`, `loop.py`, `vctrl.py`, `spur.py`, `supply.py`, the logic's `logic.py`, `logic_reset.py` and `flow.py`, and `model_records.py`, `curves.py`, `test_mode_check.py` and `spur_record.py` for the records outside CI) |
| scripts/ | the trim procedure, measurements, the spectra of the spur record, the whole-macro decks, the block runs that give the loop model its parameters, the model's driver and the datasheet's generator |
| model/ | the loop model and its run bench |
| rtl/, flow/ | the control logic, its testbenches and register map, and its OpenROAD configuration |
| records/ | the configuration of the model's long records, run outside CI |
| layout/ | the Magic scripts of the drawn cells and their plot script |
| signoff/ | the configurations, the locked limits' copy and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest; `tests/cases` holds inputs written for this project, `tests/faults` the planted faults' patches |
| doc/ | the datasheet, the design review table, the design notes, the model's records, the crossing corners and plots |
