# Crossing corners

The project's four corners (tt, ss_hot, ss_cold and ff_cold) pair each process with one supply and temperature. Before the corners count as closed, the specification asks for each block's shortest bench to be run once at the crossings that its ranges allow. Slow and cold is ss_cold already. The other crossings are listed below, and each stresses a different part of the design.

| Corner | Process | vdd | Temperature | Resistors, capacitors | What it stresses |
|---|---|---|---|---|---|
| ff_hot | ff | 1.71 V | 85 C | low | leakage on the TSPC dynamic nodes of div8, the release sequencer and the PFD |
| ff_rc_high | ff | 1.71 V | 85 C | high | the filter and pump against a high loop gain |
| ss_rc_low | ss | 1.71 V | -40 C | low | the filter and pump against a low loop gain |
| sf | sf | 1.8 V | 27 C | nominal | the complementary VCO pairs, the pump's PMOS and NMOS halves, ctrl_buf's complementary inputs |
| fs | fs | 1.8 V | 27 C | nominal | as sf |

ff_rc_high is run hot and at the low supply, because that setting gave the highest Icp times Kvco of the project corners (ss_hot), and with high R2 it pushes the crossover toward the third pole. ss_rc_low is run cold, because that setting gave the lowest Kvco and Icp of the slow part (ss_cold), and with low R2 and C2 it pulls the crossover toward the zero.

The crossings are never run by CI, which runs every configuration in `signoff/`. They are defined in `crossings/crossings.toml`, which includes `signoff/tulsyn.toml` and adds the five corners, so every bench and row of the project is available there.

## Running the crossings

`make crossings` runs four `signoff sim` calls on at most 3 cores and takes about 22 minutes. Each group runs even when the one before it missed a row, and the target fails at the end if any row was missed or any run failed.

| Group | Corners | Benches | Results |
|---|---|---|---|
| dynamic nodes | ff_hot | divider, release, pfd, vco_buf, vco_start, cp_switching, boost_loops, cp_buffer, ctrl_buf, ctrl_buf_loop, ctrl_buf_replica_loop, filter_ac | build/crossings/ff_hot |
| loop gain | ff_rc_high, ss_rc_low | filter_ac, boost_loops, cp_buffer, ctrl_buf_loop, loop | build/crossings/passives |
| complementary pairs | sf, fs | vco_start, vco_tuning, vco_bands, ctrl_buf, ctrl_buf_loop, boost_loops, cp_buffer, pfd | build/crossings/skew |
| pump mismatch, 10 samples | ff_rc_high, ss_rc_low, sf, fs | cp_match | build/crossings/cp_match |

Each results folder holds `spec/table.md`, `spec/values.csv` and every run's deck and log. To rerun one bench at one crossing while you work on a block, use for example:

```
signoff sim crossings/crossings.toml release --corner ff_hot --schematic -j 3
```

Note the following when you read or extend the runs:

- Every run uses the schematics (`--schematic`), so the crossings compare with the project's schematic results while the pump's layout is still changing.
- `--corner` replaces each row's own corner list, so rows written for one corner (divider_speed, div5_lockup, bandwidth_typical, cp_mismatch) are judged at the crossing too.
- `--samples` repeats every bench of a call once for each sample, the 10-minute loop bench included, so cp_match runs in a call of its own.
- Two settings need two options, for example `--at vdd=1.71 --at temp=85`, because commas make a sweep of one setting.

## Results

The run of 2026-12-23 was made on commit 3799c1d, with uncommitted changes in the working tree (`Makefile`, `layout/cp.tcl`, `signoff/pending` and a new `scripts/agreement.py`). It took 22 min 15 s of wall time and 3271 s of CPU. Where a bench runs at several settings (vctrl, band, offset, phase), the table gives the worst figure at each corner. An empty cell means that the bench is not run at that crossing.

| Row | Limit | ff_hot | ff_rc_high | ss_rc_low | sf | fs | State |
|---|---|---|---|---|---|---|---|
| phase_margin | 50 deg or more | | 56.0 | 57.9 | | | met |
| bandwidth_typical | 0.9 to 1.1 MHz, tt only | | 1.27 | 0.85 | | | outside, shown for reference |
| third_pole | 5 or more | | 46.6 | 99.3 | | | met |
| loop_kvco | 0.65 to 1.45 | | 1.006 | 0.890 | | | met |
| cp_mismatch (10 samples, mean ± 3 sigma) | -4 to 4 % | | -2.18 to 1.30 | -2.40 to 2.00 | -2.03 to 1.55 | -1.96 to 1.74 | met |
| boost_up_stability | 60 deg or more | 86.0 | 84.9 | 85.9 | 84.5 | 84.3 | met |
| boost_dn_stability | 60 deg or more | 78.6 | 85.2 | 76.7 | 79.6 | 81.3 | met |
| cp_buffer_stability | 60 deg or more | 76.8 | 76.7 | 84.2 | 81.0 | 75.8 | met |
| test_gate_hold | 5 mV or less | 0.50 | 0.38 | 3.14 | | | met |
| vco_startup | 200 ns or less | 105.3 | | | 63.9 | 144.8 | met |
| vco_monotonic | 0 sign changes | | | | 0 | 0 | met |
| vco_kvco_low | 0.85 or more | | | | 0.487 | 0.616 | missed, pending at every corner |
| vco_kvco_high | 1.45 or less | | | | 1.320 | 1.388 | met |
| ctrl_buf_pole | 50 MHz or more | 70.3 | | | 59.2 | 69.3 | met |
| ctrl_buf_stability | 60 deg or more | 84.8 | 84.8 | 87.2 | 86.5 | 84.8 | met |
| ctrl_replica_stability | 60 deg or more | 105.9 | | | | | met |
| ctrl_buf_input | 30 fF or less | 11.7 | | | 18.8 | 11.3 | met |
| pfd_reset | 200 to 350 ps | 234.7 to 241.7 | | | 254.8 to 261.7 | 231.6 to 238.7 | met |
| divider_speed | 1.15 GHz or more | 1.6 (top of the sweep) | | | | | met |
| div5_lockup | 0 stuck states | 0 | | | | | met |
| release_phase | -2 to 2 ns | 1.02 | | | | | met after the mend |
| release_reset | 40 ns or more | 48.7 | | | | | met after the mend |
| release_test_count | 2 or more | 2 | | | | | met after the mend |
| release_test_idle | 0 | 0 | | | | | met after the mend |
| release_enable | 8 cycles | 8 | | | | | met after the mend |
| vco_buf_duty | 45 to 55 % | 49.4 | | | | | met |
| vco_buf_load | 50 fF or less | 3.1 | | | | | met |

The benches without a row of their own ran without error at their crossings: cp_switching at ff_hot (turn-on 28.6 ps UP and 42.5 ps DN) and vco_bands at sf and fs (907 to 1124 MHz and 908 to 1131 MHz from code 0 to code 7, so 1 GHz lies inside the band range at both).

The loop bench at the two passive crossings trimmed and locked as follows.

| Figure | ff_rc_high | ss_rc_low |
|---|---|---|
| trimmed band code | 5 | 2 |
| locked control voltage | 0.817 V | 0.954 V |
| Kvco at that voltage | 100.6 MHz/V | 89.0 MHz/V |
| Icp (UP, DN) | 100.4, 100.5 uA | 96.5, 96.7 uA |

## Failures at the crossings

### Release sequencer at ff_hot

Before the mend, every release run at ff_hot stopped with "the release after en was not found", so none of the five release rows had a figure. The third stage of the eight-cycle counter is clocked by the second stage's output, which stays high for 80 ns. While it is high, the first node (x) of that TSPC stage floats low, and the off clock PMOS of its pull-up stack (0.84/0.15 um) leaks about 13 nA into it at ff and 85 C. x rose by 0.46 V in 40 ns, turned on the evaluate device, and half discharged y, so the stage's output stuck near 0.84 V and the count never reached eight. Even the stages clocked by ref_clk were close to the limit, with x rising by about 0.25 V in the 20 ns high phase. At 0.5 um the same PMOS leaks about 2 pA. The clocked PMOS of every pull-up and precharge stack in `spice/release.sp` is now 0.5 um long. These devices do not lie on the path from a clock edge to an output, so the release timing is unchanged.

After the mend, the release bench meets all five rows at ff_hot and at the four project corners.

| Row | ff_hot | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| release_phase (ns) | 1.02 | 1.11 to 1.12 | 1.36 to 1.37 | 1.45 to 1.46 | -0.06 |
| release_reset (ns) | 48.7 to 78.7 | 48.6 to 78.6 | 48.7 to 78.6 | 48.4 to 78.4 | 48.6 to 78.6 |
| release_test_count | 2 to 3 | 2 to 3 | 2 to 3 | 2 to 3 | 3 |
| release_test_idle | 0 | 0 | 0 | 0 | 0 |
| release_enable | 8 | 8 | 8 | 8 | 8 |

The case is kept in `signoff/tulsyn.toml` as two rows at ff_cold with `at = {phase = 11, tank_delay = 0.5, vdd = 1.71, temp = 85}`. release_enable_leak holds the count at 8, and release_phase_leak holds the first div_out edge within 2 ns. Both were met in a run of that configuration (8 cycles and 1.02 ns).

### Kvco of the VCO at sf and fs

vco_kvco_low reads 0.487 at sf and 0.616 at fs, against 0.85. These figures lie within the span of the project corners (0.45 to 0.57) and have the same cause as the pending row. With a fixed varactor, band 7 has about 1.7 times the Kvco of band 0, and the two Kvco rows together allow exactly that ratio. The crossings add no new cause. The proposed mend is still varactor units switched with the band code, in the VCO.

### Bandwidth at the passive crossings

bandwidth_typical applies at tt alone, and `--corner` judges it at the crossings as well. The unity-gain frequency moves from 0.85 MHz (ss_rc_low) to 1.27 MHz (ff_rc_high) with the passives and the loop gain. The phase margin stays at 56 deg or more at both, which is the row that holds the other corners.
