# Design notes

Each entry is a design failure met while building tulsyn, with its cause and the fix that the design took. The entries stand under the block where the failure showed, in the order in which they were met.

## PFD

### Reset pulse of the PFD at ss_cold

With no added delay the reset loop of the PFD already gave 363 ps at ss_cold, over the 350 ps limit, because the NAND that detects UP and DN both high is the slowest stage at low supply and cold. Its pull-down stack and the clear discharge device were widened, which gives 340 ps at ss_cold and 202 ps at ff_cold. No delay chain is added, because the spread between the two corners (a factor of 1.68) already nearly fills the window (1.75).

### Dead zone of the PFD into the drawn pump

The pfd_gain bench, which drives the drawn pump's extraction from the real PFD, finds that the pump does not deliver charge in proportion to a small phase error. With the first layout the incremental gain read 1.49 to 1.64 at tt (0.96 to 1.01 on the schematic pump) and the static offset 217 ps. Two causes were found. The drawn pump's switch-drive nets (up, upb, dn, dnb) carry 42 to 49 fF of wiring on spines that run the height of the cell, so the PFD's output drivers, sized for 35 fF of switch gates, see about 66 fF; the PFD detects "both high" on its inner nodes, so a loaded output lags its flip-flop, and at offsets of 10 to 30 ps the later output is a runt that never reaches vdd/2. And the dummy node, which swings while only one current is on, coupled 9 to 21 fF into ib, nbias and dncascode along neighbouring spines.

| Attempt | Change | Result (tt unless noted) |
|---|---|---|
| 1 | dummy spine and tracks placed between vdd and vss in `layout/cp.tcl` | dncascode coupling gone, ib from 12.9 to 9.3 fF; gain still 1.1 to 1.8, and DN is a runt at some offsets |
| 2 | PFD output drivers twice as wide | gain 1.65 to 2.75 at ss_cold, and the wider drivers load the PFD's inner nodes, which stretches the reset pulse to 436 ps at ss_cold (pfd_reset allows 350 ps); reverted |
| 3 | pump's switches moved to the two rows beside the well gap, first in their rows, their drives spaced 2 um apart and run UP beside DN (`layout/cp.tcl`); PFD outputs through three tapered inverters (5, 12.6 and 31.5 um PMOS), the pass gate's NMOS at minimum width so that each output and its complement cross within 3 ps, and the flip-flops' clock stacks twice as wide (`spice/pfd.sp`) | drive nets 20 to 23 fF with 3 fF between drives; pfd_reset met at every corner (202 to 318 ps); gain 0.93 to 1.44 over the four corners (1.08 to 1.27 at tt); static offset -13 to -49 ps |

Before attempt 3 the pfd bench showed the same cause: UP and DN were both high for only 41 to 148 ps at the outputs, against 200 to 350 ps, and at offset 0 the bench found no second edge at any corner. Attempt 3 mended that, and its runs (`signoff sim` of pfd and pfd_gain at tt, ss_hot, ss_cold and ff_cold on the committed layout) traced what is left:

- Wiring alone: the schematic pump with 25 to 31 fF to ground on each drive, under the old two-stage outputs, already read a gain of 1.16 to 1.50 at tt, so edge speed was the first cause; the tapered outputs fixed it.
- The old outputs were out of step: UPB fell 35 ps after UP rose, because the always-on pass gate was faster than the inverter beside it. The steering switches at mid-rail break before they make, so that skew became charge. A minimum-width pass-gate NMOS brought it to 3 ps at tt, 14 to 26 ps at ss_cold.
- Coupling between drives: with the drives 0.5 um apart (8.7 fF from each to its neighbour), turning those capacitances into capacitances to ground in the extracted netlist moved the gain at ss_cold from 0.60 to 0.90 to 1.21 to 1.29. The spaced drives keep 3 fF.
- Memory of the flip-flops: with every extracted capacitance taken out of the pump, the PFD's own output pulses still differ by 1.15 to 1.19 times the offset at ff_cold. The flip-flop that was set first has settled further (its state node, pass node and stack node are lower), so the reset pulls it up a few picoseconds later. Clock stacks twice as wide brought the greatest gain at tt from 1.23 to 1.18, but not into the limit at ff_cold. A wider pass gate or a wider middle inverter left the greatest gain at 1.31 to 1.45 at ff_cold and tt (probe runs of the extracted pump with the drives' coupling taken to ground).
- The static offset moved from +3 ps to -17 ps at tt when the drives were spaced: the UP and DN legs' switching transients do not cancel at offset 0, and the coupling between the drives had hidden part of that.

pfd_gain and pfd_offset stand on the pending list with these figures. The next step is a flip-flop whose reset does not depend on how long it has been set (a static or precharged state with a fixed reset path), followed by trimming the legs' transients for the offset.

### Lock time grew past the stretch goal at ss_cold

In the CI run of commit 7749f02 the lock time reads 1.80 to 2.08 us over the four corners, against 1.36 to 1.64 us in the bench runs before the PFD's drivers were tapered and the pump's drives were spaced, so lock_time_stretch (2 us, a stretch row that gates nothing) misses at ss_cold. The frequency error at 3 us is still within 100 ppm everywhere (-39.7 ppm at worst). In the lock plot at tt, vctrl falls to about 0.77 V in the first cycles after release, where the first landing's plot fell to about 0.825 V, and the loop then recovers over a longer undershoot. The cause was not traced in this run; the next step is to compare the first cycles after release (the release phase and the PFD's first pulses) before and after the change.

The first cycles after release were then compared with the loop model's, which starts from the same trimmed code, release and block parameters but has ideal switch timing (lock bench at ss_cold in the fresh-clone CI run of commit ea62eb7, band 5, released at 83.3 ns). Both runs enter 1000 ppm at 0.56 us and 200 ppm at 0.56 to 0.60 us, and then both creep along the same tail: the phase error between div_out and ref is -0.42 ns (transistors) and -0.96 ns (model) eight cycles after release and decays toward zero over about 1.5 us, so the 10-cycle mean stays above 100 ppm until 2.12 us (transistors) and 2.32 us (model). That tail is the slow closed-loop pole beside the filter's zero, which the design review's R4 found to set the lock time (2.4 us at tt and 3.0 us at ss_hot in its budget), and the model, whose switching is ideal, is the slower of the two. The PFD's and the pump's transients therefore do not make the miss. They do make the one difference in the first cycles: in the transistor run vctrl stands 33 mV below the model's at the first divider edge (0.823 against 0.855 V) and dips to 0.748 V, which is the fall to about 0.77 V seen in the plots, but both runs meet within 1 mV by the tenth cycle. The runs of the netlist before the PFD's drivers were tapered were not repeated, so the earlier 1.64 us is not explained further. The stretch row gates nothing, and no design change was made for it; moving the zero for a faster tail would cost phase margin at ss_hot (R19).

### The PFD fault and the loop model

The planted PFD fault draws one NMOS of the detector's NAND pull-down 1.5 um long instead of 0.15 um. On a patched copy pfd_reset reads 359.8 to 434.6 ps at tt (limit 350 ps), so the fault check catches it on the PFD's own bench. The loop model takes its reset pulse from the same deck at offset 0 (381.4 ps with the fault, 230.3 ps without), and with every other parameter of a tt spur bench run on the working tree the model's spur moves from -136.7 to -127.7 dBc and its static offset from 0.21 to 0.34 ps. The spur bench itself could not be run on the patched copy: the whole macro's operating point in the trim deck failed at tt (dynamic gmin, true gmin and source stepping), as it had at ff_cold, 85 C, 1.71 V with the PFD's drivers written as a subcircuit, and ngspice fell back to a transient operating point that was stopped after 24 minutes. The fault check reruns only the PFD bench, so CI does not meet it, but it is a second sign that the macro's operating point depends on its netlist's order; node sets for the filter and VCO nodes in the whole-macro decks remain the next step.

### Half-reference line from the release counter

The transistor spur record (Loop model records, Transistor spur record) shows its largest line at 12.5 MHz, half the reference, at -67.2 to -70.7 dBc at tt and -62.5 to -64.6 dBc at ss_hot, with the clk_out and vtune readings within 2.1 dB of each other. The circuit makes it. The reference edge at the PFD's input comes 4.04 ps later in one cycle than in the next at tt (4.70 ps at ss_hot), the UP and DN pulse widths alternate with it, and the pump's charge then alternates every reference cycle. Halving the largest step and setting reltol to 1e-4 left the alternation at 4.09 ps, so the time step does not make it. The dividers do not make it either. div_out's alternate periods differ by 0.46 to 0.90 ps, about four times the line's own timing error at 12.5 MHz, which is what the line's phase modulation gives.

The source is the release sequencer's three-stage counter. Its first stage is a TSPC toggle clocked by ref, and nothing stops it once the loop is released, so q1 toggles every reference cycle for as long as en is high. The clocked devices of that stage load ref with a charge that depends on their state, and so ref_buf's edge alternates. A deck of ref_buf, the sequencer and the PFD alone at tt (2 ps largest step, 1.2 us) reads an alternation of 4.08 ps with the counter running and 0.1 fs with the first stage's data input tied low, where q1 holds its level. The PFD, its reset and the sequencer's synchronizers run in both decks, so none of them adds to the line.

The counter now stops once ready is set. Ready turns off a third device in the first stage's pull-up stack and holds its x node low through a minimum NMOS, so q1 falls at the next edge and stays low, and the stage clocked by ref passes the same states in every cycle. The lock bench at ss_cold, where the line was largest, reads half_ref_spur_estimate_dbc -91.98 dBc against -57.92 dBc before (`signoff sim signoff/tulsyn.toml lock --corner ss_cold` on commit 4abb5e6 with the change, against the CI run of commit 599340c). Its other figures moved little: the frequency error from -16.7 to -19.6 ppm, model_vctrl_error_mv from -6.32 to -6.31 mV, the lock time not at all, and the transistors' phase at the PFD from -29.8 to -34.6 ps, so model_static_offset moved from 22.0 to 26.7 ps. The release rows are met at every corner (`signoff sim signoff/tulsyn.toml release --corner tt,ss_hot,ss_cold,ff_cold`). release_phase at ss_cold moved from 1.691 to 1.700 ns against its 2 ns limit, and en_first_edge_error_ns at ff_cold, which no row reads, from 0.079 to 1.082 ns, one VCO period, because the sequencer's slightly later release there meets the tank stand-in's next edge. In the fresh-clone CI run of commit cbbe0a6 the lock bench reads the half-reference line at -112.3 dBc at ss_cold and -100.4 dBc at ss_hot (-57.9 and -65.2 dBc in the CI run of commit c2b8d3e), but -74.1 dBc at tt and -69.5 dBc at ff_cold (-71.3 and -78.6 dBc before). At those two corners the estimate from the last 0.96 us did not fall with the counter stopped, so a second source or the estimate's own floor in a run that is still settling sets it there; that has not been traced, and no spur record was run at tt or ff_cold with the counter stopped. Clocking the sequencer from a buffer of its own on ref_clk would also have kept the PFD's reference net free of a load that changes from cycle to cycle, at the cost of a second skew between the two clocks.

## Charge pump

### The pump's dummy buffer could not carry a pump current

The first dummy-node buffer had 20 uA tails. With only UP or only DN on, the buffer must sink or source the whole 100 uA that is steered to the dummy node, so the node collapsed to 0.03 V (UP on) or rose to 1.73 V (DN on). The idle leg's booster then railed, and the railed UP booster moved the DN current by up to 2 %. The first cp_match bench hid this because it measured UP alone and then UP and DN together. Each tail of the buffer now carries about 145 uA, so either input pair alone can carry a full pump current, and cp_match holds UP alone and then DN alone. The dummy node now stays within 110 mV of the output at every corner. The cost is about 0.5 mW.

### The buffer's NMOS tail starved at ss_cold

A 1 um copy of the 4 um bias line gave the NMOS tail 68 uA instead of 130 uA at ss_cold. The tail now has a diode of its own, fed from the PMOS gate line.

### Pump mismatch to 3 %

cp_mismatch was -3.45 % at ss_hot on the schematic (mean -0.34 %, sigma 1.04 %, 30 samples). The DN diode and DN source are now four units of w=25, l=4 each (400 um2, 4 uA per square) in place of two units of w=50, l=2 (200 um2). The 30-sample bounds at ss_hot became -2.79 to 2.24 % (sigma 0.84 %) on the schematic, and the largest over the four corners was 2.79 %. Four units of w=50, l=2 (400 um2 at 2 uA per square) gave -2.84 to 2.36 %, because the lower current density raises gm/Id and gives back part of the area's gain. The headroom at 0.5 V is unchanged: the DN current at 0.5 V stays within 0.4 % of its value at 0.9 V.

### Drawing the pump

- The PMOS group's guard-ring n-well was drawn 0.6 um wide, under the 0.84 um minimum (nwell.1). It is now 0.9 um and 2.5 um from the rows, which keeps the 1.27 um well spacing to the amplifier-tail wells inside it.
- The first track above each MIM capacitor was 0.95 um from its metal 3 bottom plate, against 1.2 um (capm.2b) and 1.34 um (Magic's capm.11). The channel above a capacitor now starts 1.4 um higher.
- With the vertical spines in alphabetical order, dnb ran beside dncascode for the height of the cell and coupled 12.7 fF into it, and dn coupled 18.5 fF into the DN steer node. The switch drives now sit outermost with vdd and vss next to them, which gives 2.9 fF and 8.6 fF.
- With the reference (w=19) drawn as two fingers of 9.5 um, the extracted pump gave 98.25 uA at tt against 99.69 uA on the schematic, because the model's width dependence differs between 9.5 um and the sources' 25 um fingers. Drawn as one 19 um finger it gives 101.4 uA. UP and DN still agree within 0.1 %.
- Magic exits 0 even when its script stops on an error, so `make layout` removes the old GDS first and fails unless a new one is written.

### Wiring of the drawn pump

The extracted pump carries 144 fF on the dummy node, 95 and 97 fF on the cascode gates and 93 and 76 fF on x and y, against the 5 to 10 fF that the schematic estimated, mostly from the spines that run the height of the cell. The benches that keep the leaf cells on the schematic (boost_loops, cp_buffer) now load those nets with the extracted values. The boosters' inner nodes also carry 27 to 61 fF, which the leaf cells cannot take without a change to the LVS reference. One run with those loads added inside copies of the booster cells gave 74.5 deg (UP), 74.8 deg (DN) and 77.2 deg (dummy buffer) at worst over the four corners and both ends of the range, against 60 deg (`signoff sim signoff/tulsyn.toml boost_loops cp_buffer`, on a work copy).

### Booster fault stopped failing its row

With the extracted wiring on the nets between the pump's leaf cells (boost_loops), the planted fault that returned the UP booster's compensation capacitor to its mirror node read 61.6 deg, above the 60 deg limit, so the fault check found no row that went from pass to fail (CI run on commit 13e0b28). The booster's output now carries the cascode gate's wiring, and that alone kept the loop stable. The fault now ties the capacitor to the folding node under the output cascode instead, which doubles the crossing frequency and reads 57.7 to 64.7 deg, outside the limit at 6 of 8 points (boost_loops at tt, ss_hot, ss_cold and ff_cold on a patched copy).

## Loop filter

### The filter bench held the pump node through 1 TOhm

The loop bench biased the pump node for its AC run through 1 TOhm. At 85 C picoamperes of junction leakage pulled vcp and vctrl to 53 mV, where the control buffer's input lags more, and the filter's vctrl/vcp transfer read -3.04 deg at 1 MHz (ss_hot) against -1.41 deg with the buffer removed. That was the unexplained third-pole loss at ss_hot. The node is now held by its DC source through a 1 MH inductor, which sets the operating point exactly and is open at every frequency of the run, and the transimpedance is taken to vtune with the VCO's varactors on it, so the control buffer's pole is counted.

### Filter sized with a wrong root

The first resize for 60 deg at 1.05 MHz gave 0.66 MHz in the loop bench. The sizing script solved for C1 in farads with a root finder whose absolute tolerance (2e-12) was larger than the answer, so it stopped at its first guess. With C1 in pF the sizing holds, and the bench reads within about 3 % of the script's crossover.

## VCO

### VCO start-up at ss_cold

The VCO did not oscillate at ss, 1.71 V and -40 C, with or without a kick on the tank. The operating point shows 0.35 mA in the whole VCO, with the tail's drain at 1.69 V. The tail is in triode, because the cross-coupled PMOS and NMOS pairs need about 1.69 V of Vsg plus Vgs at that corner. Both pairs are now low-threshold devices (nfet_01v8_lvt, and pfet_01v8_lvt with its well on the common source), so the NMOS Vgs plus the PMOS Vsg stays near 1.45 V at that corner, and the tail (200 um, 0.25 um long) keeps about 0.2 V to stay saturated. The VCO then started in 65 ns at ss_cold in band 0 (`signoff sim signoff/tulsyn.toml vco_start --corner ss_cold --at band=0`). With the half-size gate-bias replicas (below) the swing reaches 90 % of its final size in 164 ns there (CI run); what slows it was not isolated, and the limit is 200 ns. The start bench needs a kick, because ngspice's devices make no noise in a transient and a balanced tank stays at its metastable point; a fixed 1 uA, 1 ns current pulse on one tank node as en rises stands in for that noise.

### Kvco of the first VCO

The first VCO had 57 MHz/V at the locked voltage at tt (band 3, 0.92 V), so the loop's unity-gain frequency was 0.61 MHz against the 1 MHz that the filter is sized for, and the lock rang for 3 us. Over 0.5 to 1.2 V the least Kvco was about 50 MHz/V in band 0, and band 7 had about twice the Kvco of band 0, because Kvco grows with the cube of the frequency when a fixed varactor tunes a smaller total capacitance.

The varactors are now in three groups whose gate biases sit about 0.33 V apart (0.46, 0.64 and 0.82 vdd, each from a replica buffer in ctrl_buf), so the steep parts of their C-V curves lie side by side across 0.5 to 1.2 V. The own rows vco_kvco_low (0.85 or more) and vco_kvco_high (1.45 or less) span both end bands, and three attempts did not meet both at once:

| Attempt | Varactors a side | Least Kvco ratio, 0.5 to 1.2 V, bands 0 and 7 (tt) | Greatest |
|---|---|---|---|
| one bias, source and drain on vss | 8 | 0.49 | 1.41 |
| three biases | 15 | 1.14 | 2.27 |
| three biases | 9 | 0.57 | 1.32 |

Within one band the three-bias curve varies by about 1.25x over the window, and band 7 has about 1.7x the Kvco of band 0 at the same voltage (vco_tuning at tt), because the fixed varactor tunes a total capacitance that is smaller by (1129/911)^2. The two rows allow 1.45 / 0.85 = 1.7x in all, so a fixed varactor with a 21 % band range cannot meet both; it would take varactor units switched with the band code. The design keeps 9 varactors a side, which puts about 100 MHz/V at the 1 GHz bands, where the loop is sized, and leaves vco_kvco_low unmet on the pending list.

### Gate bias of the varactor groups

The first three-group VCO took its two outer gate biases from resistor ladders inside the VCO (150 to 300 kOhm). A test-mode reading at code 3 (tt) then drifted from 1005.9 MHz at 10 ns to 1000.8 MHz at 110 ns, and the trim read 1.5 % above the band bench. Two causes added up. The whole-macro decks started the tank from an initial condition of 1.1 V and 0.7 V, which charged the coupling capacitors away from their bias, and the ladder taps, at 60 to 75 kOhm, recharge them with a time constant near 0.8 us. The decks now start the tank with a 2 mA, 0.5 ns current kick from its operating point, and each gate bias comes from a replica buffer of its own in ctrl_buf, so it settles with the 10 kOhm gate resistor and its group's capacitance (about 50 ns).

### Test-mode readings read fast

With every bias in place, the loop bench still put the locked control voltage at 1.04 V (tt) while the whole loop locked at 1.16 V, and the gap was 0.12 to 0.15 V at all four corners. A 1.5 us test-mode run at code 3 and vtest = 0.9 V (tt) showed why: it read 986.8 MHz at 15 ns, 981.6 MHz at 100 ns and settled at 976.2 MHz after 400 ns. When the tank starts, the varactors' swing moves the mean of their AC-coupled gates, and the one-eighth replicas (15 uA tails) and 10 kOhm gate resistors took about 400 ns to restore it. Every reading that started 10 to 15 ns after the kick was up to 1 % fast, so the trim chose a code one step low at tt, and the loop and vctrl benches put the locked voltage 0.12 V low.

Two changes fixed it. The replicas are now half the main buffer's size (60 uA tails, 1.5 pF), which restores the taps in about 100 ns at a cost of 0.2 mA. The whole-macro readings now run as a tester does: one test-mode run settles for 200 ns and then steps through its readings, the band code upward for the trim (each code settled 10 ns and read over one div_out period) and vtest from 0.3 to 1.5 V for the tuning curve (each level settled 8 ns and read over 20 VCO periods). A reading at 200 ns is within about 0.1 % of the settled frequency. The locked voltage and Kvco now come from that curve. At tt the loop bench now puts the locked voltage at 0.875 V and the whole loop settles near 0.84 V (CI run), a gap of about 35 mV or 0.3 % of frequency that the readings do not yet explain. Halving the gate resistors as well would settle the gates twice as fast, but it added 7 % to the tank's loss and stretched the start-up at ss_cold in band 0 from 67 ns to 167 ns, so the resistors stayed at 10 kOhm.

### Band switches settled slowly after opening

Once the trim read every code in one run, code 4 at tt read 25.42 MHz, 4.2 % above code 3, while the band bench (each code from its own operating point) has a 2.9 % step there. Going from code 3 to 4 opens bit 2's switch, whose nodes are then pulled up to the bit through the 20 kOhm bias resistors against the 1.8 pF bank capacitor, a time constant of 36 ns; a reading 10 ns after the step saw the switch still near 0 V. Each bit's resistor now scales against its capacitor (20, 10 and 5 kOhm for bits 0, 1 and 2), so every bit settles with about 9 ns, and the trim settles each code for 40 ns. A closed switch shorts its resistors, so the lower values load the tank only in the upper bands, where the start-up has the most margin.

### Power-down current of the clock buffer

The supply bench read 116.7 uA with en low at tt. An operating point with each block on its own supply source put 289 uA in vco_buf and about 2 uA in every other block together: the buffer's class-A input stages and its squarers sit at their trip points whether the tank runs or not, and nothing in the buffer followed en. en now cuts the p side's amplifier NMOS (a footer) and the n side's amplifier PMOS (a header), so sq_p rests low and sq_n high, the state that the antiphase lock stage holds. Cutting the same device on both sides was rejected, because both squarers would then rest low and fight the lock stage. The supply bench reads 5.2 uA at tt afterwards, and in bench runs on the working tree vco_buf's duty moved from 49.8 to 49.4 % at tt, the divider still counts at 1.6 GHz at ss_hot and the VCO's start-up is within 1 ns of before.

### Capacitors in drawable units

The kit's MIM generator draws at most 30 by 30 um and clamps a larger request with only a message, so a 45 um coupling capacitor would come out at 1.8 pF instead of 4 pF. Each coupling capacitor is now four units of 22.5 um, and the fixed capacitor is two halves of 25 by 12.5 um with opposite orientation, so that lp and ln each carry one bottom plate. The extra perimeter adds about 1 % to each capacitor. The VCO rows moved as follows (`signoff sim signoff/tulsyn.toml vco_start vco_tuning vco_bands --corner tt,ss_hot,ss_cold,ff_cold -j 2` on the schematic, commit 7f9d1ab before and d42d60a after; the figures before are those of the CI run of commit c2b8d3e).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start-up, band 0 (ns) | 122.4 to 122.5 | 125.1 to 126.4 | 164.2 to 165.7 | 139.7 to 139.8 |
| start-up, band 7 (ns) | 52.6 to 52.7 | 113.6 to 114.8 | 52.6 to 52.7 | 55.4 to 55.4 |
| least Kvco ratio, bands 0 and 7 | 0.573 to 0.573 | 0.454 to 0.452 | 0.501 to 0.500 | 0.463 to 0.463 |
| greatest Kvco ratio, bands 0 and 7 | 1.316 to 1.314 | 1.204 to 1.198 | 1.334 to 1.330 | 1.548 to 1.546 |
| code 0 at vdd/2 (MHz) | 909.8 to 908.9 | 874.8 to 873.3 | 874.5 to 873.0 | 950.1 to 949.7 |
| code 4 at vdd/2 (MHz) | 1018.3 to 1017.1 | 984.0 to 982.0 | 987.3 to 985.3 | 1060.8 to 1060.3 |
| code 7 at vdd/2 (MHz) | 1128.9 to 1127.2 | 1096.8 to 1094.1 | 1102.6 to 1099.8 | 1172.0 to 1171.4 |

Kvco kept its sign at every corner, and vco_kvco_low and vco_kvco_high stay unmet as before.

### Drawing the VCO core

`layout/vco.tcl` draws the core as rows, mirrored about the axis between lp and ln. The cross-coupled pairs are four units a device in the order P N N P, N P P N with dummies at the ends, which is common centroid and maps onto itself when the axis swaps lp and ln. The tail is two halves on the axis, each bank switch sits on the axis between its capacitors, and the varactor groups, their gate resistors and their coupling units are mirrored, with the capacitors right of the axis flipped. The MOS units keep one orientation on both sides, so their risers are not exact mirror images, and in the rows where both tank nets reach across the axis ln's track runs above lp's. lp and ln run on 3 um metal 4 tracks above each row to 10 um metal 5 straps, which end in the two pins at the top edge. The cell is 226.5 by 354.7 um (80320 um2).

- Every multi-finger device under 0.26 um of gate length (the pairs' NMOS, the tail and the switches) shorted its drain to its source or gate. The generator then alternates the gate contacts between top and bottom, moves the stripes up and widens the pitch to 0.48 um at l = 0.15 um, and the drain bar below the device crossed the bottom contacts. Such devices now take their drains on a metal 2 strap low on the stripes and a second gate bar below them.
- LVS found a band bit's inverter unconnected, because some contact cuts were missing, with only "Via1 width must be at least 0.26um" in Magic's log. A row that started off the 5 nm grid rounded both edges of a cut's box to different sides. Each row now starts on a 10 nm grid and each cut's box keeps its exact size.
- The metal 3 jog that takes ln under the lp track in the fixed capacitors' row was 1.2 um from a capacitor, against 1.34 um (capm.11). It now sits 1.6 um above the capacitor.

### Band 4 on the drawn core

The cell's own row, vco_cell_band4, reads band 4 at vtune = 0.85 V with the wiring element and the lumped coil (`benches/vco_cell.sp`), against 1004.6 MHz on the schematic at tt. The gate biases come from an operating point of ctrl_buf alone at tt with vctrl = 0.8527 V, and vco_buf's input load is 2.8 fF a side from its own bench at tt. The extracted core reads 939.5 MHz, 6.5 % low, so the row is missed and the cell is not signed off.

| Figure at tt, band 4 | Schematic | Extracted |
|---|---|---|
| frequency (MHz) | 1004.6 | 939.5 |
| lp to ground (fF) | 1997.2 | 2487.1 |
| ln to ground (fF) | 1998.4 | 2497.8 |
| lp to ln (fF) | 2050.7 | 2252.5 |
| differential (fF) | 3049.6 | 3498.8 |
| lp less ln against the differential | -0.04 % | -0.31 % |
| core's Q at 1 GHz, tail off | 118 | 359 |
| tank's Q with the coil and wiring | 8.41 | 8.84 |

The figures come from `signoff sim signoff/vco.toml vco_cell --corner tt`, with `--schematic` for the first column, on commit 916ebe2. The capacitances are read at 1 GHz from small AC voltages on lp and ln, held at the tank's common level with the tail off and the coil opened.

The extraction adds 449 fF to the differential capacitance. Runs of the same deck on copies of the extracted netlist, each with one class of wiring capacitors removed, put the frequency up by 2.2 % without the metal 4 to metal 3 overlap inside each MIM capacitor (0.084 fF/um2 in the kit's Magic extraction rules; a lone 22.5 um unit extracted by Magic carries 45 fF from top to bottom plate beside its own 1.03 pF model, so about 4 % of every capacitor is counted twice), 1.5 % without the varactor nodes' capacitance to ground (mostly the coupling units' bottom plates), 1.4 % without the tank wiring's capacitance to ground and to the tail node, and 1.1 % without the band nodes' own capacitance. The bottom plates are on the varactor side by design, so the layout alone cannot bring the row within 3 %.

### Tank wiring

Extraction gives lp and ln no inductance or resistance, so `spice/tank_wire.sp` puts 0.3 Ohm and 37 pH in series on each side between the core and the coil. Each metal 5 strap is 340 um long, which would be 0.99 Ohm at the 0.029 Ohm/sq of the kit's Magic extraction rules, but the tank's capacitance hangs along it, so each length counts with the square of the share of capacitance beyond it, which leaves 86 um and 0.25 Ohm. The rows' metal 4 tracks and risers add about 0.05 Ohm. The two straps, 22 um apart, make 0.86 pH/um of loop, so 74 pH for the same 86 um. Across the tank that is 0.6 Ohm against the coil's 5 Ohm.

### Fingers of the extraction

The extraction holds 400 devices: 356 MOS fingers (8 of them dummy fingers) for the schematic's 34 MOS instances, and the 32 MIM units and 12 resistors one for one. `scripts/join_fingers.py` writes a netlist with each drawn device's fingers joined into one instance with the schematic's nf and Magic's capacitors kept, for signoff's `extracted = "path"`. With it the same deck reads 940.6 MHz (`signoff sim` on a copy of `signoff/vco.toml` with `extracted = "build/extracted/vco_joined.spice"`, tt, commit 916ebe2), a core Q of 135 and a tank Q of 8.49, in 2.1 s of CPU against 18.7 s finger by finger and 1.9 s on the schematic. The finger-by-finger core Q of 359 is high because the varactor model's body resistance is per instance, so each finger gets its own, which the note on repeating the varactors already describes.

On the trial branch, `make layout` first ran `signoff extract signoff/vco.toml vco` with the core's configuration naming the joined netlist as its `extracted` file, and signoff refused, because that file is what the step writes. The core's own configuration therefore signs off Magic's netlist as it is, and only the macro's configuration would name the joined one.

### The drawn core in the macro

The drawn core's wiring adds about 0.45 pF across the tank, which puts band 4 6.5 % below the schematic at tt, about two band steps. A trial on a branch sized the fixed capacitor for the extraction (two halves of 25 by 8 um, 0.8 pF differential, against 25 by 12.5 um), joined the extraction's fingers back into the schematic's devices (`scripts/join_fingers.py`), put `spice/tank_wire.sp` between the core and the coil in every bench that holds the coil, and ran the macro's configuration with the drawn core, vco_buf and div5 extracted (vco_buf with its wider squarers, before its input stages were widened). The extracted core then read 1005.9 MHz in band 4 at 0.85 V at tt, and the schematic alone 1082.0 MHz. The VCO's figures, schematic with the 1.25 pF fixed capacitor (CI run of commit 599340c) against that trial (`signoff run signoff/tulsyn.toml` on the working tree of commit a852d0d, stopped after its loop, vctrl, vco_start, vco_tuning and lock benches had run):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trimmed code | 4, 4 | 5, 5 | 5, 5 | 2, 3 |
| Locked control voltage, loop bench (V) | 0.844, 0.878 | 0.806, 0.787 | 0.788, 0.788 | 1.051, 0.863 |
| Kvco at the locked voltage (MHz/V) | 93.1, 95.9 | 96.1, 97.8 | 82.2, 83.6 | 91.6, 88.8 |
| Phase margin (deg) | 59.9, 59.5 | 56.3, 55.6 | 59.0, 58.6 | 59.5, 59.0 |
| Loop bandwidth (MHz) | 1.062, 1.091 | 1.207, 1.225 | 0.988, 1.003 | 0.923, 0.895 |
| vco_startup, band 0 and band 7 (ns) | 122.4 and 52.6, 79.8 and 60.5 | 125.1 and 113.6, 134.1 and 55.3 | 164.2 and 52.6, 78.8 and 58.2 | 139.7 and 55.4, 147.0 and 63.8 |
| Least and greatest Kvco ratio, bands 0 and 7 | 0.573 and 1.316, 0.601 and 1.300 | 0.454 and 1.204, 0.451 and 1.218 | 0.501 and 1.334, 0.524 and 1.344 | 0.463 and 1.548, 0.472 and 1.484 |
| Lock bench: frequency error (ppm) and lock time (us) | -11.3 and 1.96, 0.1 and 1.48 | -27.8 and 2.04, -20.3 and 2.28 | not run to its end | not run to its end |

The smaller fixed capacitor raises the tank's impedance, so the start-up at ss_cold in band 0 fell from 164 to 79 ns. vctrl_worst_slow read 1.147 V at ss_hot, 85 C, 1.89 V (1.165 V before), and worst_fast 0.656 V. The deck of the core runs in 2.1 s of CPU with the fingers joined, and the lock bench's 3 us run took 1613 to 1634 s of CPU, about what it took on the schematics.

The wider clock buffer of the landed schematic loads the tank with about 2 fF more a side, and band 5 at ss_cold reads 1005.9 MHz at 0.855 V against 1008.2 MHz. The part at ss_cold then locks at 0.811 V, 45 mV below the voltage at which the model's band line is read, and model_vctrl reads -9.94 mV against its 10 mV limit (CI run of commit cbbe0a6; -6.31 mV in the same bench before the buffer was widened). The model's tuning line is straight through its two readings, so a part that locks further from vdd/2 reads further off.

Two rows broke in the trial, so it did not go in. release_phase read 2.12 ns at ss_cold against its 2 ns limit (1.70 ns on the schematics): the drawn vco_buf and div5 add about 0.4 ns to the divider's first edge after the release, and the sequencer releases the dividers 0.43 ns after a reference edge. Starting div5 one clock later in its count, or releasing the dividers ahead of the reference edge, would take about 1 ns off at every corner. model_lock_time read 24.4 % at tt against 20 %: the transistors locked in 1.48 us and the model in 1.84 us, because the transistors' frequency error now undershoots to -400 ppm against the model's -650 ppm after the release, where the control voltage's first dip (which the model does not have) sets the path. The macro's benches therefore still simulate the three cells' schematics, vco_buf and div5 with their estimated wire loads (drawn_path_in_macro on the pending list).

## Clock buffer

### Drawing the clock buffer

`layout/vco_buf.tcl` draws vco_buf from the kit's device generators with explicit wires. The p half lies above a horizontal axis and the n half is its mirror image below, so lp and ln see the same wiring. Each half is one row of inverter columns. The NMOS of both halves sit at the axis on one vss rail, and each PMOS faces its NMOS across a channel of metal 2 tracks, so an inverter's gate and drain each climb into the channel on one short metal 1 wire. The PMOS rows take a vdd rail each on their outer side, and the two rails are joined at the right edge on metal 3. Every device is one finger in its own guard ring, and the wide ones are split into parallel units, which LVS merges (footers and headers in four units, each output driver in three, the clk_div driver in two).

From the left edge each half holds its footers (the n half its headers), the en inverter, the coupling capacitor, then the amplifier, the squarer, the lock stage, the dummy (the n half the divider's first inverter), the predriver and the output drivers, with the clk_div driver last in the n half. The squarer and the lock pair are neighbours, and the cross-coupled gates of the lock pairs cross the axis on two metal 3 wires beside the lock column. lp and ln enter on metal 4 at the left edge, 1.5 um either side of the axis, and meet the top plates of the coupling capacitors. The bottom plates face gate_p and gate_n, because the bottom plate's parasitic to the substrate then loads the amplifier's gate behind the 72 fF rather than the tank. Each bias resistor is four series segments of 15 um outside its PMOS row, with both ends above the amplifier. Tracks are assigned by role (the p half's net and the n half's net on one level), so the halves stay mirror images. The picture is `doc/vco_buf_layout.png`.

The cell is 39.91 by 32.28 um (1284 um2, against 5297 um2 for the first cut). `signoff run signoff/vco_buf.toml -j 2` on commit 39dadfd gives SIGNOFF PASS, with DRC, LVS and the extraction clean. The extraction holds 56 devices against the schematic's 34 instances, because of the split units and the resistor segments.

The bias resistors read 61 kOhm at tt and 27 C in the combined models that signoff simulates, where sky130_fd_pr__res_high_po_0p35 is the generic res_high_po at w = 0.35. The four segments as drawn read 64 kOhm, because each segment adds its own contact heads. Both figures are from a DC operating point at 0.1 V with the tt header of the sign-off run. The legacy model file of the kit (sky130_fd_pr__res_high_po_0p35.model.spice) gives 67 kOhm for l = 60 um (1112 Ohm/um and 590 Ohm of contacts), but it is not the one simulated. With 61 kOhm and the 72 fF coupling capacitor the bias corner is 36 MHz.

### Failures of the first cut and their fixes

The first cut (commit 1368e4c) routed every net on rows of tracks and metal 3 spines, and the clock buffer latched on it. On the extracted cell the squarers no longer overturned the lock stage at tt, ss_hot and ss_cold, so clk_out never crossed mid-rail, and ff_cold read a duty of 40.7 %. At tt sq_p stayed between 0.01 and 0.73 V and sq_n between 0.96 and 1.77 V. The cause was the wiring: the schematic's estimates assume a compact floorplan, while the drawn inner nets carried 6 to 38 fF, and each sq spine climbed about 100 um of metal 3. On a work copy of the tt deck the buffer toggled without the capacitances of sq_p and sq_n and only just with half of them. The fix is the compact layout above, which cuts the sq nets to a quarter.

Other faults met on the way:

- At l = 0.15 the generator puts the gate contacts of a multi-finger device at both ends of its stripes, and the bottom contacts met the drain bar. Every device is now one finger, and wide devices are parallel units.
- With sq_p and sq_n on adjacent tracks, 10.9 fF coupled between them in the first cut. In the compact layout they couple 2.1 fF, mostly inside the lock column.
- The coupling capacitors' bottom plates were 1.0 um apart across the axis (capm.2b needs 1.2 um, capm.11 needs 1.34 um from a capm edge to other metal 3). They now start 0.7 um either side of the axis.
- The resistor's ring tie on metal 3 was 0.39 um from the capacitor plate (met3.3c needs 0.4 um beside large metal 3). The resistor now starts 0.5 um right of the plate.
- Via pads were higher than the 0.28 um tracks, which left metal 2 notches between neighbouring pads (met2.2). Each track is now as high as its pads.

### Extracted wiring

Each net's capacitances summed, from `signoff extract signoff/vco_buf.toml vco_buf` on commits 1368e4c (first cut) and 39dadfd (compact layout). gate_p and gate_n include the bottom plate's parasitic and 3.7 fF to lp or ln at the plate's edge.

| Net | Estimate | First cut | Compact layout |
|---|---|---|---|
| gate_p, gate_n | 1 fF | 22.0, 22.0 fF | 11.6, 11.5 fF |
| amp_p, amp_n | 1.6 fF | 22.1, 22.1 fF | 5.1, 5.1 fF |
| foot_p, head_n | 0.4 fF | 6.4, 8.9 fF | 8.8, 10.0 fF |
| en_b | 0.6 fF | 24.5 fF | 8.2 fF |
| sq_p, sq_n | 2 fF | 33.9, 37.6 fF | 8.4, 8.5 fF |
| pre_p, pre_n | 0.8 fF | 14.5, 14.2 fF | 6.3, 7.0 fF |
| dummy, div_pre | 0.4, 0.6 fF | 11.0, 18.1 fF | 1.7, 6.2 fF |

In the compact layout 2.1 fF couples sq_p to sq_n, 2.3 fF couples clk_out to pre_p (and clk_out_b to pre_n), and foot_p and head_n take about 3 fF each from en and en_b, which are static. foot_p and head_n are longer than in the first cut, because the footers sit left of the capacitor, but both are low-impedance sources of the amplifiers.

### Cell bench results

The cell bench (`benches/vco_buf_cell.sp`, the drive of `benches/vco_buf_tb.sp`) was run on the schematic without the estimated loads with `signoff sim signoff/vco_buf.toml vco_buf_cell --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 2` on commit cf09d4a, and on the extraction by `signoff run signoff/vco_buf.toml -j 2` on commit 39dadfd. The row buffer_duty holds clk_out to 45 to 55 % into 50 fF.

| Corner | clk_out duty, schematic | clk_out duty, extracted | clk_out_b duty, extracted | tank load p / n, schematic | tank load p / n, extracted |
|---|---|---|---|---|---|
| tt | 49.4 % | 48.9 % | 50.5 % | 2.46 / 2.39 fF | 11.72 / 11.42 fF |
| ss_hot | 49.5 % | 49.4 % | 51.5 % | 2.09 / 2.04 fF | 11.68 / 11.44 fF |
| ss_cold | 49.1 % | 48.1 % | 51.0 % | 1.05 / 1.01 fF | 11.15 / 11.00 fF |
| ff_cold | 49.3 % | 48.5 % | 49.8 % | 3.21 / 3.11 fF | 12.13 / 11.77 fF |

The tank load stays well under its 50 fF limit, and lp and ln differ by 0.15 to 0.36 fF on the extraction. The drawn buffer switches at every corner, so no device was resized.

The margin against the lock stage was checked on work copies of the ss_cold deck of that run (the corner with the lowest duty) with extra capacitance on sq_p and sq_n. With 8 fF more on each (about the first cut's halved wiring) clk_out reads 45.6 %, and with 16 fF more it reads 30.7 %. The sq nets can therefore grow by about 8 fF before buffer_duty fails, so any change to the drawing must keep them short.

### The buffer at the weakest swing, drawn

With the drawn buffer and the drawn div5 in the macro's benches, the divider bench at ss_cold found clk_div stuck from 900 MHz with its 0.3 V a side stand-in for the tank (`signoff sim signoff/tulsyn.toml divider --corner ss_cold` on commit 51fd819), where the schematic with estimated loads had carried the count to 1.6 GHz. The cell bench at ss_cold, 1 GHz, gave the same picture: no output at 0.30 V a side and 45.7 % at 0.36 V. The squarers are now 1.5 times the input stage at its ratio, so their trip point still tracks the bias, and they overturn the lock stage with more to spare: at ss_cold 20.9 % at 0.30 V, 45.0 % at 0.33 V and 47.1 % at 0.36 V, and 48.7 to 49.5 % at 0.42 V over the four corners (`signoff sim signoff/vco_buf.toml vco_buf_cell --corner ss_cold --at swing=...` and `signoff run signoff/vco_buf.toml`, which passes). The VCO's weakest swing at ss_cold is 0.36 V a side (band 0, vco_start), so the buffer holds it with about 0.03 V to spare, and the divider bench's 0.3 V stand-in lies below what the drawn buffer can square at ss_cold. That margin was too small for the decks that drive the buffer from a 0.3 V a side stand-in: with the drawn VCO core in the macro's benches, the spur bench's divider-delay run at ss_cold found the first divider edge 57.6 ns late. The input stages are now 1.5 times as wide as well (about 120 uA of class-A current a side), which gives 45.7 % at 0.27 V and 47.7 % at 0.30 V at ss_cold and 49.3 to 49.5 % at 0.42 V over the four corners, with 12.1 to 13.9 fF of tank load a side (`signoff run signoff/vco_buf.toml`, which passes, and `signoff sim signoff/vco_buf.toml vco_buf_cell --corner ss_cold,ss_hot --at swing=0.27`).

## Control buffer

### Level shift of the control follower

The first control follower was a PMOS source follower with a level shift of 0.36 V at tt and 0.6 V at ss_cold. At ss_cold its output reaches the 1.71 V rail above vctrl = 0.95 V, so the 0.5 to 1.2 V input range is lost. Any single-device follower fails one end of the range. ctrl_buf is now a unity-gain buffer with complementary input pairs (NMOS for the top of the range, PMOS for the bottom), whose output stage drives the varactor wells. Its offset is under 11 mV over 0.5 to 1.2 V and its loop has about 87 deg of phase margin at tt (benches ctrl_buf and ctrl_buf_loop). vrep comes from a one-eighth replica of the same buffer that follows a fixed fraction of vdd, so the buffer's offset and drift appear in both vtune and vrep and cancel in the varactors' bias.

## Release sequencer

### Test mode held the dividers in reset

The first release sequencer held the PFD and both dividers in reset while test_en = 1, as the block table first read. div_out then never toggles in test mode, and the trim has nothing to read. Freeing only the dividers would let them run on when test_en falls, and the loop would start with up to a reference period of phase error. test_en now resets the PFD alone. When it falls, the PFD stays in reset, both dividers are reset for one reference cycle, and all three are released together just after a ref_clk rising edge.

### Divider reset after test mode was short

The divider reset after test_en fell was asserted through the first synchronising flip-flop and an inverter and released through the second, so it lasted one reference cycle less one gate delay, under the 40 ns it needs. The fall of test_en now asserts the reset directly, and only the release is synchronous. The reset lasts 48 to 79 ns depending on the phase of test_en.

### Release counter leaked at ff, 85 C

At ff, 1.71 V and 85 C (a crossing run, doc/corners.md) the release sequencer never finished its eight-cycle count. The third counter stage is clocked by q2, which stays high for 80 ns, and the off clock PMOS of its pull-up stack (0.84/0.15 um) leaked about 13 nA into the floating x node, which rose 0.46 V in 40 ns and corrupted the stage's output. The clocked PMOS of every pull-up and precharge stack in the sequencer is now 0.5 um long, which cuts that leakage to a few pA without touching the paths from a clock edge to an output. Two rows at ff_cold with `at = {vdd = 1.71, temp = 85}` keep the case in sign-off.

## Dividers

### Divider-delay deck crashed ngspice

The loop model's divider-delay deck (release, buffer and dividers with a 1 GHz tank stand-in) made ngspice exit with a segmentation fault during its operating point whenever the release sequencer's ready node had an initial condition or a node set. With the whole-macro decks' solver options (trapezoidal integration and a 1 GOhm shunt on every node) it runs in 26 s of CPU at tt.

### Estimated wire loads inside the fast blocks

The inner nets of div5, div8, pfd, vco_buf and release carried no wiring, and the divider bench stopped at 1.6 GHz, so divider_speed read the top of its sweep. Each block now has a floorplan sketch in its file and a capacitor to vss on every inner net, at 0.2 fF/um of metal 1, with the route length beside it. That figure is the mean of a minimum track with one neighbour at minimum spacing (0.16 fF/um) and with two (0.23 fF/um), from Magic's extraction of 100 um tracks with the kit's sky130A tech file; the OpenROAD platform's metal 1 figure is 0.172 fF/um. Each node inside a series stack counts as a 1 um jumper (0.2 fF). The loads come to 13 to 44 fF a block (release the most).

With them the PFD's reset pulse read 352 to 367 ps at ss_cold, against 350 ps. The set PMOS of each flip-flop (xmp_set_up, xmp_set_dn) is now 2.1 um wide instead of 1.68 um, which gives 209 to 331 ps over the four corners; 2.52 um gave 197 ps at ff_cold, under the 200 ps floor. The planted PFD fault is still caught (371 to 548 ps on a patched copy at tt and ss_cold). pfd_gain moved to 0.98 to 1.38 and pfd_offset to -13.9 to -40.8 ps, both still unmet, and release_phase grew to 1.69 ns at ss_cold against its 2 ns limit.

The divider bench now steps upward by 100 MHz until the count fails and then by 25 MHz from the last count that held, and checks clk_div at every step. It reads 2.025 GHz at ss_hot, where div5 drops a count at 2.05 GHz with a clean clock, and 2.6, 1.825 and 3.275 GHz at tt, ss_cold and ff_cold. At ss_cold the clock buffer fails first, at 1.6 GHz (its squarer no longer reaches the rail with the loads), so the bench reads the divider's own limit there with a direct clock; the macro runs the buffer at 1 GHz. A sweep that finds no failure prints no maximum. At ff_cold the bench's start-state part still falls back to a transient operating point and prints no lock-up figure, as before the loads; the divider's rows run at ss_hot only, so CI does not meet it, and it is open. These figures come from `signoff sim signoff/tulsyn.toml pfd pfd_gain release vco_buf vco_start divider --corner tt,ss_hot,ss_cold,ff_cold -j 3` on the netlists of commit 613fb28, against the same command on commit c17e4f1.

### Drawing div5

div5 is one drawn cell, 16.45 by 45.30 um (745 um2), drawn by `layout/div5.tcl` in Magic from painted diffusion, poly and contacts with explicit wires. Each flop is one row with its NMOS strips and substrate tap on the left and its PMOS strips and well tap in one n-well on the right, and the output NAND with the inverter of b forms the bottom row. Every series stack is one diffusion strip, so the 18 stack nodes have no contact and no wire. Contacts leave each strip downward on local interconnect to a metal 1 channel under the row, and gates leave upward to a metal 1 channel above it. A flop's x and y nodes take the tracks next to its strips and join the two channels on a metal 2 jumper inside the row. The clock track of each gate channel lies between a vss and a vdd track, so no data track and no other row's clock lies beside a dynamic node. Nets that span rows run on metal 2 spines at the left edge, where every port is labelled on metal 1. The clock enters on flop B's channel, 9.55 um of spine from flop A's and 10.01 um from flop C's, and the delay flop, which samples on the falling edge, sits 20.02 um away.

- The first drawing placed every device as a kit generator cell in its own guard ring and took every terminal to a channel track (69 by 81 um). Its extraction divided correctly up to 0.875 GHz at tt, against 2.975 GHz for the schematic without wiring. Each stack node carried 3 to 4 fF of riser and track, b carried 44 fF and clk 77 fF. With the stack nodes' extracted capacitance added alone, the schematic no longer counted at 0.8 GHz at ss_hot, and tighter pitches in the same style gave only 0.825 GHz at ss_hot. The stacks are now diffusion strips, which leaves 0.01 to 0.04 fF on each stack node.
- With the rst spine between the spines of b and b_b, b coupled 5.1 fF into rst, which the reset devices of every flop see. rst now runs outermost, which moved ss_cold from 1.225 to 1.25 GHz and ss_hot from 1.375 to 1.4 GHz. Spreading the spines from 0.5 to 0.8 um moved neither corner by more than one 25 MHz step, so the spines stay at 0.6 um.
- The first speed bench counted the rising edges of out in a window of 40 clock periods. At ff_cold on the schematic with the wiring estimates an edge fell on the window's end at 1.5 GHz and was counted twice, so the bench read 1.475 GHz. The bench now reads each of the last 8 periods of out, which gives 3.275 GHz there, as the divider bench does.

`signoff/div5.toml` signs the cell off with the kit's DRC decks, LVS against `spice/div5.sp` and the capacitance extraction. Its row div5_speed reads the highest clock at which div5 counts by five from its reset, with a clean clock through a copy of the VCO buffer's divider driver, the 10 fF of clk_div's top-level wire, and out loaded by a copy of div8's first stage and the 5 fF of div5_out's wire (`benches/div5_speed.sp`). The sweep steps by 100 MHz and then by 25 MHz from the last count that held. The extraction holds 52 devices, one for each of the schematic's 52 instances.

| Corner | Extracted layout | Schematic, no wiring | Schematic with the former estimates |
|---|---|---|---|
| tt | 1.775 GHz | 2.975 GHz | 2.6 GHz |
| ss_hot | 1.4 GHz | 2.325 GHz | 2.025 GHz |
| ss_cold | 1.25 GHz | 2.075 GHz | 1.825 GHz |
| ff_cold | 2.225 GHz | 3.75 GHz | 3.275 GHz |

The limit is 1.15 GHz at every corner, so the row is met with 100 MHz to spare at ss_cold. The extracted column comes from `signoff run signoff/div5.toml -j 2` on commit 9090f35 (SIGNOFF PASS), the schematic column from `signoff sim signoff/div5.toml div5_speed --corner tt,ss_hot,ss_cold,ff_cold -j 2 --schematic` on the same commit, and the last column from the same command on a copy of that commit with the `spice/div5.sp` of commit 7f9d1ab, whose figures equal the divider bench's. `benches/div5_states.sp` starts div5 from each of the 16 states of a, b, c and half with the reset held off, and on the extraction at ss_hot every state enters the count (`signoff sim signoff/div5.toml div5_states --corner ss_hot -j 1`, div5_stuck_states = 0, no transient operating point). No row reads it, so `signoff run` does not run it.

### div5's wiring against its estimates

The schematic no longer carries estimated wire loads, because LVS refuses ideal elements and the extraction carries the real wiring. The table gives each former estimate against the extracted capacitance of the same net, summed over every capacitor on the net (`signoff extract signoff/div5.toml div5` on commit 9090f35). The 31 nets carried 19.8 fF of estimates and carry 73.0 fF in the extraction. The nets that span rows carry 4 to 6 times their estimate, mostly in their spines and in the coupling beside them, the x and y nodes 2 to 4 times, and the stack nodes almost nothing. s1_c is the one stack node with a wire, because the two PMOS of the NAND in parallel share it with the reset PMOS. clk, rst and out carried no estimate inside the block and carry 25.1, 19.7 and 2.2 fF.

| Net | Estimate | Extracted | Of which to vdd and vss |
|---|---|---|---|
| a | 0.8 fF | 7.62 fF | 3.01 fF |
| b | 3.0 fF | 16.49 fF | 9.44 fF |
| c | 1.6 fF | 7.94 fF | 4.06 fF |
| b_b | 2.8 fF | 10.38 fF | 3.97 fF |
| half | 0.8 fF | 4.44 fF | 2.92 fF |
| x_a, x_b, x_c, x_n | 0.8 fF each | 2.13, 2.30, 2.22, 2.52 fF | 0.71 to 0.88 fF |
| y_a, y_b, y_c, y_n | 1.0 fF each | 3.79, 3.43, 4.42, 4.18 fF | 1.85 to 2.45 fF |
| s1_c | 0.2 fF | 0.65 fF | 0.36 fF |
| the other 17 stack nodes | 0.2 fF each | 0.01 to 0.04 fF | 0.02 fF or less |

The speed is most sensitive to b and b_b. With every capacitor on those two nets scaled by 0.3, the extraction at ss_cold counts up to 1.525 GHz instead of 1.25 GHz. The same scaling on the x and y nodes gives 1.4 GHz, and on clk 1.325 GHz. These come from ngspice runs by hand of the ss_cold deck of the sign-off run on commit 9090f35, with the capacitors scaled in its copy of the extraction.

### Power-down current without the node shunt

With en low, clk_div rests high and rst_div is high, so div5's dynamic nodes half, x_b and y_c have no driven path. The whole-macro decks' 1 GOhm shunt from every node to ground pulls them low, and the supply bench reads 6.49 uA at ff_cold. The power-down deck of `signoff sim signoff/tulsyn.toml supply --corner ff_cold` on commit fb33ad3, run again in ngspice with the shunt taken out of its options, left those nodes at 1.12 to 1.16 V, the gates they drive conducted, and the macro drew 19.4 uA (mean over 100 to 300 ns), against the 10 uA of powerdown_current. Cause: the divider's power-down state rests on the shunt, which a chip does not have. Fix, not built yet: a power-down state that drives those three nodes with en low, in the schematic and in div5's drawing, and a power-down deck without the shunt; until then the README and the datasheet give the condition and powerdown_floating_nodes stands on the pending list.

## Loop model

### Switching charge in the model

The model's pump was DC tables only, so its reference spur read -136.3 to -130.8 dBc (CI run of commit 254508c) while the PFD into the drawn pump has a static offset of -13.9 to -40.8 ps (pfd_offset). At lock about 1 to 4 fC a cycle flows one way as the width difference of the PFD's outputs and back as the switches' transients, and the tables saw neither. Every bench that runs the model now measures that charge at its corner: the PFD drives the extracted pump with equal edges (the netlist of pfd_gain, `benches/parts/pfd_pump.sp`), the pump's output is held at the voltage where the trimmed band reaches 1 GHz, and the pump's current over one whole reference period from the fourth edge, less the tables' current for ideal pulses of the reset pulse's width, goes into the parameter file as charges in 154 bins. The cycle before must carry the same charge within 0.05 fC, so the cascode and dummy nodes' recovery is inside the window. The model puts each bin's charge on C1 at its time after the PFD event, and puts what is left on C1 at once when the next event comes early.

At tt, 0.837 V, the transistors carry -0.766 fC over the period and the tables -0.022 fC, so -0.744 fC is added (spur bench, `signoff sim signoff/tulsyn.toml spur --corner tt` on the code of commit da891cb). The model then locks with div_out 7.56 ps late, where the UP leg alone returns the charge, and its spur moves from -135.7 to -89.6 dBc, within the -80 to -91 dBc that a hand estimate through Z(25 MHz) and Kvco gives. The lock bench's model rows did not move at tt (model_vctrl -4.27 mV, model lock time 2.04 us). The tests of the model check that a known train of charges locks the flat pump at -Q/Icp within 0.03 ps. In the fresh-clone CI run of commit c2b8d3e the spur bench reads -89.6 dBc at tt, -98.8 at ss_hot, -87.0 at ss_cold and -81.4 at ff_cold, where the switching charge is largest (-2.94 fC).

The transistor spur record at tt (Loop model records, Transistor spur record) reads the 25 MHz sideband at -95.8 dBc from vtune, 6.2 dB below the model's -89.6 dBc from the same parameter file. The record's figure takes 0.80 of the static Kvco at 25 MHz, the share of a fast vtune step that the varactor gates let through before their resistors restore them, while the model's VCO integrates the static Kvco times vtune and has no such share. That accounts for 1.9 dB of the difference, and the record's static-Kvco figure is -93.9 dBc. Like for like, the two vtune lines differ by 4.3 dB: the model's vtune carries 16.2 uV at 25 MHz (model samples of the spur bench at tt in the CI run of commit 599340c, the same parameter values as the record's) against 9.87 uV in the record, inside the 6 dB that the two should agree within. The bins, which put each bin's charge at its middle, cannot make the rest, because a 25 ps bin shifts a 25 MHz line's phase by under 0.23 degrees. The model therefore reads the spur 1.9 dB high by construction, on the safe side, and the remaining 4.3 dB of vtune ripple stays with the model's single buffer pole and its open-loop charge table, which were not traced further. The lock bench's own spur estimate (`measure.spur_estimate_dbc`) reads vtune by interpolation on 400 points a reference period, which read 24.9 uV at ss_hot against 22.6 uV on the simulator's own points in the record, about 1 dB high; it was left as it is, because the lock bench's figures would move with it.

### Phase at the PFD's inputs, model against transistors

model_static_offset compares the phase of div_out against ref at the PFD's inputs, mean of the last 10 reference cycles of the lock bench's 3 us run, between the model with the switching charge and the transistors. In the first run (`signoff sim signoff/tulsyn.toml lock --corner tt` on commit da891cb) the model reads -0.17 ps and the transistors -11.99 ps, 11.8 ps apart against 5 ps. At 3 us both runs are still in the slow tail of the closed-loop pole beside the filter's zero (Lock time grew past the stretch goal at ss_cold): their frequency errors are -16.1 ppm (model) and -11.3 ppm (transistors), and a residual of 10 ppm over a tail of about 1 us is about 10 ps of phase. The model's own steady state is 7.56 ps (spur bench), so its tail adds -7.7 ps at 3 us. The transistors' steady phase, from their charge at offset 0 and their PFD gain of 1.04 to 1.24 at tt (pfd_gain), is 6.1 to 7.3 ps, so their tail adds about -19 ps. The miss is therefore the difference of the two tails and not of the static offsets, which differ by about 1 ps. The phase of the same two runs, mean of the 10 cycles before each time after release:

| After release | 1.0 us | 1.5 us | 2.0 us | 2.5 us | 2.8 us | 3.0 us |
|---|---|---|---|---|---|---|
| transistors | -415.3 ps | -141.9 ps | -36.7 ps | -20.3 ps | -14.5 ps | -12.0 ps |
| model | -343.0 ps | -131.1 ps | -43.5 ps | -12.7 ps | -3.4 ps | -0.5 ps |

The model's PFD has a gain of exactly 1 and the transistors' is above 1. A copy of the model that adds the gain's excess as charge on the earlier edge's leg (outside the repository, on the same parameter file) moved the model's phase at 3 us only from -0.17 to -0.35 ps with a gain of 1.24, and its steady phase from 7.56 to 6.09 ps, so the PFD's gain is not the cause. The transistors' last microsecond closes more slowly than the model's, which points at the loop's slow pole (the varactor gates' recovery, The tuning curve read behind the static curve, acts in the transistors alone) rather than at the PFD. The row stands on the pending list with its figure after this one recorded attempt.

### R3 and C3 from the filter's AC response

The control buffer's input is not a plain capacitance: R3 C3, read from vctrl/vcp, rises from 1.78 ns at 1 MHz to 3.0 ns at 100 MHz as the follower's gain falls, and below 10 MHz the current balance cannot split C1 from C3. The model's filter values therefore come from two AC runs, the second with a 1 pF capacitor added on vctrl, and R3 C3 is read only up to 3 MHz, around the crossover. At tt this gives R3 = 26.87 kOhm and C3 = 66.3 fF against the 27 kOhm and about 65 fF of the sizing, C1 = 1.364 pF with the test gate's junction, R2 = 31.48 kOhm, C2 = 21.35 pF and the buffer's pole at 56 MHz (lock bench at tt on the working tree).

### Faults in the loop model found by its tests

The model's first cut passed a lock run at tt but failed eight of its own tests:

- Every time in the model and its bench was truncated to a whole picosecond, because Verilator drops the fraction from `$realtime * 1e-12`. The time is now held in a variable before it is scaled, and divider edges resolve to under 1 fs.
- A parameter value was checked only for its characters, and `$sscanf` read the longest prefix, so `1.3.2e-12` read as 1.3 and a lone `-` as 0. Values are now checked against a number's grammar.
- A band missing from the parameter file left the VCO stopped and the pump railing the filter, and the run still ended without an error; a band code above 7 wrapped to its low bits. Both now stop the run.
- With times cut to whole picoseconds, the model's divider edges carried up to 1 ps of quantisation, which a spur bench run at tt read as 58 uV of vtune ripple and a spur of -96.1 dBc; with the femtosecond times the same parameters give 0.33 uV and -136.7 dBc.
- The spur's carrier was removed with a least-squares line, which also takes up any part of the periodic phase that is odd about the record's middle, so the same record started a quarter period later read 1.5 dB low. The carrier now comes from the phase's growth over whole reference periods.
- A phase or control voltage that was not finite gave a figure of nan instead of an error.

A comment that began with the word Verilator was read by Verilator as one of its own directives and stopped the build, so that comment was reworded.

### Loop model on an older Verilator

The machine has two Verilators: 5.046 first on PATH, and the distribution's 5.032. With 5.032 the loop model did not build, because it rejects assigning a whole unpacked array of reals (the filter's matrix exponential and its state update). Those copies are now element by element, and the model builds on both. The controller's testbench still stops on 5.032 at its first reset with "Active region did not converge", on 5.046 it passes, and the cause in 5.032's scheduler was not traced. `.ci/run` now stops with a message when the Verilator on PATH is older than 5.046.

### Records run emptied by the tuning-curve run

`make records` ran the model records and the tuning curves with the same `--out` folder, and `signoff sim` empties that folder first, so the curves run removed the records before `scripts/records_table.py` read them. The two runs now have folders of their own, build/records/model and build/records/curves. doc/model_records.md was written from runs of their own and is not affected.

### Floor of the transistor spur record

The spur record reads the 25 MHz sideband from clk_out's time-interval error and from vtune's ripple (Loop model records, Transistor spur record). At tt the two readings differ by 19.1 dB at the lock deck's 20 ps largest step and by 9.8 dB at 10 ps with reltol 1e-4. vtune's line stays at 9.9 uV (-95.8 dBc with 0.80 of the static Kvco), while the timing error's line falls from 46.7 to 16.0 fs. The excess is the simulator's own. ngspice ends a step at every corner of the reference pulse, the first clk_out crossing after the reference edge is interpolated across that shortened step, and the tank's simulated phase steps at the reference's rising and falling edges (by -64 and -28 fs in the zero crossings of lp - ln at 20 ps, where the PFD acts only on the rising edge). Both parts shrink with the step. The vtune reading is therefore the record's figure, and it stands 6.2 dB below the model's -89.6 dBc from the same parameter file. A reading of the timing error below the vtune figure would need a finer step than 10 ps (more than 80 minutes of one core for 6 us) or a reference source without corners.

## CI

### Lock runs timed out in a CI run

A CI run on a fresh clone let `signoff run` start about 16 ngspice runs on the 8 cores, and each ran at half speed. The four lock runs (about 1200 s of CPU each) were still in their 3 us transient when their 60-minute limit ended them, 70 minutes after they started. `make test` now passes `-j $(nproc)` to `signoff run`, and the lock bench's limit was raised (CI's cost after the levers gives the present one).

### CI's CPU above the first landing's

The CI run of commit 7749f02 used 436 core-minutes of user CPU (3366 s wall on 8 cores), where the review measured the first landing at 231 core-minutes on another machine; the first landing's user CPU on this machine was not recorded. The vctrl bench takes 7736 s of it: each of the four settings of a process runs its own trim at 27 C and 1.8 V, which gives the same code four times, because benches share no results; then each runs a tuning curve of 335 to 566 s. The extracted Monte Carlo of the pump (120 runs, 3653 s) and the PFD benches (2157 s) are new since the first landing. Cutting the curve's levels to the span that the vctrl rows read, and a trim that reads each code's second test level inside its own staircase, are the next steps.

### vctrl runs reached their time limit in a CI run

The CI run of commit 428ebec shared the machine with a records run on two cores, so ten ngspice runs shared eight cores. Each trim then took 468 to 527 s of CPU and 620 to 715 s of wall time, against 197 to 303 s of CPU in the CI run of commit 7749f02, and the vctrl setting at tt, -40 C, 1.89 V was still in its tuning curve when its 30-minute limit ended it, so the run was stopped there. The benches' figures up to then (lock, loop, cp_match, boost_loops) were unchanged by the load. The loop and vctrl benches were then given 60 minutes, the spur bench 45 and the supply bench 30 (CI's cost after the levers gives the present limits), and no other simulation runs beside CI.

### Figures that moved between the CI runs of commits a6f8adc and 8c85b9c

Against the CI run of commit a6f8adc, whose decks had no node set of the PFD (Operating point of the whole macro with the PFD in reset), 23 of the values of the fresh-clone CI run of commit 8c85b9c moved. The largest are the lock run at ff_cold (lock time 1.84 to 1.88 us, one reference cycle, and -5.20 to -5.51 ppm) and the loop bandwidth at tt (1.062 to 1.064 MHz). The operating point of the ff_cold lock deck differs by under 1e-16 V at every node, so the lock run's figures move by that much with the solver's path. Lock time grew from 1.36 to 1.64 us to 1.80 to 2.12 us with the PFD's tapered drivers, so the stretch row misses at ss_cold.

### CI's cost cut lever by lever

The CI run of commit 8c85b9c took 97 minutes of wall time and 657 core-minutes, and two reruns of it each ran a bench past its 60-minute limit. Each lever below was measured on one deck at one corner, side by side with the deck as it was, before it was kept. The runs were made on this machine while other simulations shared it (8 to 19 runs on 8 cores), so their CPU reads high, and only the ratios of runs made side by side are quoted.

| Lever | Deck and corner | CPU before | CPU after | Ratio | Figures |
|---|---|---|---|---|---|
| Test-mode top level: the PFD held in reset, the idle pump and the release sequencer left out, their loads kept | trim staircase of all eight codes at vdd/2, tt | 582 s | 176 s | 3.3x | every code within 13 ppm of the whole macro |
| the same | the same, ss_cold | 464 s | 137 s (with KLU) | 3.4x | within 2.6 ppm |
| KLU on the test-mode top level | trim staircase, tt | 176 s | 150 s | 1.17x | the same readings to 1 ppm |
| KLU on the whole macro | trim staircase, tt and ss_cold | 582 and 464 s | 472 and 374 s | 1.23x | the same readings to 1 ppm |
| KLU on the whole loop | 0.79 us of the lock deck, tt, band 4 | 380 s | 270 s | 1.41x | div_out edges within 0.1 fs, the same final vctrl |
| The pump's Monte Carlo alters its inputs in place instead of `alterparam` and `reset`, which parsed the model library again | cp_match, tt, two samples | 2.24 s a run | 1.34 s a run | 1.7x | the same eight figures to every printed digit |
| The pump's output ramped at 10 mV a millisecond in a transient instead of a DC sweep, whose every point fell back to dynamic gmin stepping under signoff's HSPICE compatibility mode | cp_match, tt, two samples | 32.8 s a run | 1.0 s a run | 33x | the same eight figures to every printed digit except dn_1v2_ua at 100.343 against 100.344 uA on the 7 ms ramp; the 70 ms ramp of the deck and a 700 ms ramp give all eight; cp_mismatch -3.022749 against -3.02277 % |
| KLU in every deck, through the configuration's SPICE options | pfd_gain, tt, offset 10 ps | 138 s | 95 s | 1.45x | the same figures to every printed digit |
| the same | release, ss_cold, phase 11, and its 85 C, 1.71 V setting | 200 and 202 s | 147 and 144 s | 1.37x | release_phase 1.6907 against 1.6952 ns; with the largest step at 25 ps both solvers give 1.6809 ns and at 10 ps both 1.6746 ns, so the 50 ps step of the deck reads 15 to 20 ps late and KLU's 4.5 ps is inside that error |
| the same | vco_tuning and divider, tt | 438 and 226 s | 421 and 237 s | 1.04x and 0.95x | the same figures |
| Largest step of the VCO tuning deck 10 ps instead of 5 ps | vco_tuning, tt | 377 s | 219 s | 1.72x | kvco_min_ratio 0.573 against 0.5734, kvco_max_ratio 1.316 against 1.318, no sign change; every level reads 189 to 375 ppm lower, close to the (2 pi f h)^2/12 that the trapezoidal rule predicts for the step's change |
| The loop model built once by `make model` | lock and spur benches | 45 to 51 s a run | 0 | | the same binary for every bench |
| The test_en synchronizer's outputs in the sequencer's .ic (Operating point with the test_en synchronizer floating) | vctrl at ff_cold, 85 C, 1.71 V | over 1728 s of CPU for each curve | 211 s for the bench | over 8x | locked_v 0.9712 against 0.9713 V |
| Largest step of pfd_gain 20 ps instead of 10 ps away from the fine steps, with a third train of 5 ps breakpoints around the held edge at 170 ns | pfd_gain, tt, offset 10 ps, both runs at once | 75.7 s | 59.9 s | 1.26x | pfd_gain 1.20963 against 1.20965, pfd_offset_ps -13.8993 in both; at offset -30 ps every corner reads pfd_gain within 1e-4 of the 10 ps run |
| Largest step of the VCO start-up deck 10 ps instead of 5 ps | vco_start, ss_cold band 0 and tt band 7 | 52.8 and 53.5 s | 28.9 and 29.5 s | 1.83x | startup_ns 164.203 against 164.176 and 52.617 against 52.602, supply current within 0.12 % |

The trim and lock comparisons above ran the project's own deck writers (`scripts/pll.py` on commit 0f6bac5) from a short script outside the repository, with the corner's header and netlist as signoff writes them. The test-mode comparison is now kept as a record bench, test_mode_check in records/records.toml (`make test-mode-check`, tt and ss_cold); it has not been run yet, so the figures above are those of the script. The whole-macro figures that the lock bench judges stay on the whole macro: its trim runs the production procedure on the whole macro at 27 C and 1.8 V, and its 3 us run holds every block with the extracted pump. The other benches read the trim, the tuning curve, the model's band table and the supply pushing on the test-mode top level, which `scripts/pll.py` writes from spice/tulsyn.sp by leaving out the PFD, the pump, the release sequencer and the reference buffer that clocks them. In their place the pump's reference diode takes ib_cp, the sequencer's test-mode stack holds rst_div low and 6 fF stand for the PFD's two gates on div_out. vcp carries no stand-in, because vtest holds it through the test gate in test mode. The vctrl bench therefore holds no pump, and the loop, spur and supply benches hold it only for their block runs and the power-down run.

Two candidates were measured and not taken. A bracket of curve levels around 1 GHz instead of the staircase from 0.4 V saves nothing at tt and one level of six at ff_cold, because the monotone cubic needs one level beyond each end of the span that the vctrl rows read (about 0.4 V wide) and the staircase already ends one level after the highest. KLU for the plain decks ran the release deck at tt in 106 s against 129 s (1.21x), but moved first_edge_error_ns from 1.109 to 1.1088 ns and en_first_edge_error_ns from 1.119 to 1.1162 ns, so it was first left out; the runs with a smaller largest step in the table above show that the deck's own time step moves those figures by more, and every deck now runs on KLU.

### CI's cost after the levers

The fresh-clone CI run of commit 254508c, the first with every lever above but the VCO tuning deck's step, took 54.5 minutes of wall time for `make test` and 398 core-minutes, against 97 minutes and 657 core-minutes for commit 8c85b9c. The table of `.ci/run` (README, Cost) was measured with all 8 cores busy, where a deck takes about 1.5 times the CPU that it takes alone: the lock run at ss_cold took 932 s alone and 1448 s in CI, and the pump's Monte Carlo, which ran 32.8 s a sample alone, ran 30 to 48 s in CI before its ramp. The run is throughput-bound, because the four lock runs end long before the rest: 398 core-minutes on 8 cores is 50 minutes.

The fresh-clone CI run of commit 599340c, with the VCO tuning deck's 10 ps step and the switching-charge runs of the lock and spur benches added, took 47.9 minutes and 349 core-minutes, with nothing else on the machine.

Without the third train of breakpoints, a 20 ps largest step in pfd_gain stopped with 'timestep too small' at the held divider edge at 169.97 ns at offset -30 ps at every corner (`signoff sim signoff/tulsyn.toml pfd_gain --corner tt,ss_hot,ss_cold,ff_cold`), where no fine steps lay, so the deck now has fine steps there too.

The release deck at ff_cold takes 2.2 times the CPU of the other corners (267 to 285 s against 113 to 130 s in the CI run of commit 599340c) with about the same number of time points. Its first 300 ns at ff_cold take 7.1 Newton iterations a time point against 4.4 at tt, and 3.7 with an ideal clock on clk_div in place of vco_buf, so the clock buffer driven by the deck's 0.3 V a side stand-in is what the solver finds hard. The buffer's lock stage pulls the two squarers together, and at ff_cold it is near enough to latching that each edge needs several iterations. No lever was taken there.

Three candidates were measured on that run's own decks and not taken. A 50 ps first step in the release deck gave the same step count (its steps follow the local truncation error, about 23 ps on average). A 15 ps largest step in pfd_gain ran 1.1x faster at ff_cold, 30 ps, with the same figures to the fourth digit, too little to matter. The lock deck's 3 us run takes exactly its 20 ps largest step from start to end (161565 points), so a longer step would cut it in proportion, but the trapezoidal rule then reads the tank slower by (2 pi f h)^2/12, about 0.13 % at 20 ps and 0.26 % at 28 ps, and the locked control voltage would move by about 13 mV, more than the 2 mV that a lever may move it.

The fresh-clone CI run of commit cbbe0a6 took 60.1 minutes and 429 core-minutes. Its pfd_gain (2263 s) and vco_start (360 s) benches fell with their levers, but every other bench took more CPU, the benches that hold no circuit of the macro too (flow 353 s against 291 s, the controller's testbench 76 s against 55 s), and the lock bench's 3 us run took 1767 to 2050 s against 1267 to 1437 s with only the release sequencer's two added devices and the wider clock buffer in it. The machine ran about a quarter slower than in the run of commit 599340c, so the two runs' totals do not compare, and only the levers' side-by-side ratios stand. The lock bench's limit was then raised to 90 minutes, twice its longest run of 2650 s with margin.

The first `make layout` for several cells looped over the cells in one shell command, and the test that dry-runs `make lock` in a fresh clone no longer found the pump's Magic command in the dry run (tests/test_make.py failed). Each cell now has its own rule, `layout-CELL`, so the dry run prints each drawing.

The fresh-clone CI run of commit 6407f23, which changed only documents after commit b44d057, took 88.2 minutes and 633 core-minutes against 54.0 minutes and 393 core-minutes for b44d057. The flow bench took 531 s against 341 s and the lock runs 3314 to 3562 s against up to 2508 s, so the machine ran about 1.5 times slower. Its longest runs then passed half of their limits (loop 614 s of a 15-minute limit), so the limits were raised to twice those runs: lock 120 minutes, loop 25, vctrl, spur and flow 20.

### The next cut to 200 core-minutes

At 200 core-minutes two cores finish inside 120 minutes. From the table of the CI run of commit 254508c, the cut would come from:

| Part | CPU in that run | Where the cut could come from |
|---|---|---|
| lock, 4 runs | 132 core-minutes | the 3 us run at a longer step with the VCO's frequency error corrected in the trim's reading, or a shorter settling tail once the slow closed-loop pole beside the filter's zero is moved (design review R4) |
| release, 17 runs | 58 core-minutes | one run for the enable release and one for each test_en phase, each only as long as its own readings need, instead of 720 ns for each |
| pfd_gain, 28 runs | 57 core-minutes | the offset-0 run is repeated in each of the seven settings of a corner; one deck a corner that runs every offset after a single offset-0 run would save 24 of the 56 runs |
| vctrl, 12 settings | 54 core-minutes | each setting trims again at 27 C and 1.8 V; a trim shared by the settings of one process would save 36 of the 48 trims |
| vco_tuning, 4 runs | 28 core-minutes | the 10 ps step taken after that run (1.72x) |

With those cuts the total would be about 230 core-minutes; the lock bench's 3 us run is the part that decides whether 200 can be reached.

### Lock figures after the wire loads

The estimated wire loads inside div5, div8, the PFD, vco_buf and the release sequencer, and the PFD's wider set devices that came with them, moved the lock bench's frequency error at 3 us by more than the 5 ppm that a lever may move it: -43.9 to -16.7 ppm at ss_cold, -23.2 to -27.8 ppm at ss_hot, -5.5 to -13.7 ppm at ff_cold and -14.1 to -11.3 ppm at tt, from the CI run of commit 8c85b9c to that of 254508c. The CI run of commit ea62eb7, which had every lever of the lock bench but not the loads, still read -43.9 to -2.8 ppm over the corners. These are circuit changes, not levers, and the levers were each checked on the circuit before them (CI's cost cut lever by lever). At 3 us every corner is still in the slow tail of the closed-loop pole beside the filter's zero (Lock time grew past the stretch goal at ss_cold), where the last 10 cycles' mean error depends on the path that the first cycles took, so a change of the PFD's first pulses moves it by tens of ppm while the lock time at ss_cold stays 2.12 us.

## Benches

### Operating point of the whole macro

The first whole-macro decks spent 8 s of CPU on every operating point, before the transient started. ngspice's direct Newton and both kinds of gmin stepping failed and only source stepping converged. The cause is the dynamic nodes of the TSPC flip-flops and of the release sequencer, which float while ref_clk is low and have no DC path. The decks now go straight to source stepping (`noopiter gminsteps=0`), which converges in about 1.5 s, and the release sequencer's state is set with `.ic` on `ready` and `ready_b`. That shortcut failed at other corners: at tt, -40 C, 1.71 V and at ss, 27 C, 1.8 V source stepping did not converge, ngspice fell back to a transient operating point (10 us of the whole macro by default), and one 50 ns reading ran for 20 minutes of CPU before it was stopped. ngspice's whole sequence (direct Newton, gmin stepping, source stepping) failed as well at ss, 27 C. The decks now keep that whole sequence and add a 1 GOhm shunt from every node to ground (`rshunt=1e9`), with which dynamic gmin stepping converged at all five settings tried (tt at 27 C and -40 C, ss at 85 C and -40 C, ff at -40 C) in 10 to 12 s a run. The shunt leaks about 1 nA a node; by estimate the loop's static phase moves by about 1 ps and a divider's dynamic node by under 1 % in a reference cycle.

### Integration method and the trim reading

A test-mode reading with gear integration and 20 ps steps gave 22.718 MHz at code 0 (tt), 0.27 % below a run with 10 ps steps (22.780 MHz). Gear's numerical damping slows the tank, and a 0.3 % error is a tenth of a band step, so the trim could pick the wrong code near a boundary. The trapezoidal method at 20 ps steps reads 22.780 MHz (within 25 ppm of the fine run) at half the CPU time, so every whole-macro deck uses it.

### Bench faults

- The divider bench's measure of the fifth falling edge asked for an edge that never came, so its duty figure was never found.
- ngspice's control-section vectors are lost when `tran` or `linearize` opens a new plot, so loops that count across runs keep their counts in shell variables.
- `signoff sim --at vdd=1.71,temp=85` reads as a list of vdd values; two `--at` options are needed.

### The tuning curve read behind the static curve

The loop bench put the locked control voltage at 0.875 V (tt) while the whole loop settled at 0.841 V. The tuning curve was a staircase of 13 levels from 0.3 to 1.5 V, each settled for 8 ns and read over 20 VCO periods. A step of vtune moves the varactors' AC-coupled gates with it, and the 10 kOhm gate resistors take them back to their bias with a time constant of about 50 ns, so a fast staircase reads the frequency of a lower voltage than it applies. The same band at tt read 0.875 V rising, 0.813 V falling, and 0.842 V with 150 ns of settling at each level, against 0.841 V in the whole loop. Each level now settles for 200 ns, the levels lie 0.2 V apart from 0.4 V and the staircase ends one level after the highest frequency that its bench reads, and the locked voltage is read from a monotone cubic (PCHIP) through the points. The loop bench then reads 0.8443 V at tt.

The same gate recovery acts in the closed loop. For a fast change of vtune only about four fifths of the static Kvco acts until the gates recover, which is a lag of about 3 deg at 1 MHz that the loop bench's static Kvco does not count. The transistor lock run includes it.

### Static offset of the PFD bench

The first pfd_gain bench read a static offset of 95 ps at tt, of which about 83 ps came from its inputs: the divider stand-in carried the div_out pin and its wire (32 fF) while ref carried 8 fF, so div_out reached the PFD about 55 ps later and with a slower edge. That skew only shifts the locked phase. Both PFD inputs are now driven and loaded alike, and the offset is the PFD's and the pump's own.

### Operating point lost when the PFD's drivers became a subcircuit

Writing the PFD's four three-inverter output chains once, as a subcircuit with the same devices, gave the same pfd and pfd_gain figures at tt to the last digit, but in the fresh-clone CI run of commit 0bfb3a9 the vctrl bench's tuning-curve deck at ff_cold, 85 C, 1.71 V found no operating point (dynamic gmin, true gmin and source stepping all failed), fell back to a transient operating point and did not finish within the bench's 30 minutes; vctrl_range, vctrl_worst_fast and vctrl_worst_slow then had no value there. The same deck converged in the two CI runs before, with the chains written out flat. The cause is the whole macro's operating point at that setting resting on how ngspice orders the nodes, not on the PFD. The flat chains are back, so the netlist is the one that passed; making that operating point robust (node sets for the filter and VCO nodes in the curve deck) is the next step, before the chains are written once again.

### Operating point of the whole macro with the PFD in reset

Twice the whole macro's operating point failed in every way ngspice tries (dynamic gmin, true gmin and source stepping) on a netlist that differed from a passing one only in the PFD: the curve deck at ff_cold, 85 C, 1.71 V with the PFD's output chains written as a subcircuit (commit 0bfb3a9), and the trim deck at tt on the copy with the PFD fault. Both decks were rebuilt outside the benches from the CI run of commit a6f8adc, and both failed again as they had. Without the sequencer's .ic both found an operating point, but a .nodeset in place of the .ic left the sequencer unreleased at ff_cold, 85 C, 1.71 V (ready at 0.07 V), so the .ic stays. Every whole-macro run starts in test mode, where the PFD is held in reset, and a node set of that reset state (up, dn and the NAND's inputs low, upb, dnb, rst_pfd and the NAND's output high) let both decks converge in gmin stepping: the ff_cold deck with the sequencer released (ready at 1.71 V, ready_b at 0 V), and the tt fault deck at the same supply current, to six digits, as the deck without the fault. `scripts/pll.py` now writes that node set into every whole-macro deck. A node set is only the solver's first guess, so a deck that converged before should find the same operating point; the CI run of the commit that adds it is compared with that of commit a6f8adc. With the node set, `signoff sim signoff/tulsyn.toml spur --corner tt` ran on the patched copy to the end (2026-12-24): the reset pulse reads 381.4 ps and the model's spur -127.71 dBc, against -136.67 dBc without the fault; at ff_cold the spur bench on the product gave -131.31 dBc and band code 2, as in the CI run of commit a6f8adc.

### Operating point with the test_en synchronizer floating

The node set of the PFD did not cure the whole macro's operating point. In the CI run of commit 8c85b9c the vctrl bench's tuning-curve deck at ff_cold, 85 C, 1.71 V again failed in dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point ("Note: Transient op started") that used more than 28 minutes of CPU. The cause is in the release sequencer. The outputs of its test_en synchronizer (t1_b and t2_b) are dynamic nodes that float while ref is low, as it is at time 0, and the decks set only ready and ready_b. At ff and 85 C leakage lifts t1_b and t2_b to about 1.05 V, so rst_pfd falls and the PFD sits half out of reset with its flip-flops and reset loop near mid-rail, where the stepping cannot follow. ngspice's node report after the failed stepping marks the PFD's DN flip-flop, its UP state nodes and div8's last stage. With the shunt lowered to 0.5 to 0.7 GOhm the same deck converged with t1_b at 0.83 to 0.93 V and rst_pfd falling from 1.53 to 0.33 V, and from 0.75 GOhm up every stepping method failed. Holding either synchronizer output at 0 V alone let the deck converge in 7.6 s with rst_pfd at 1.71 V. No block oscillates there.

Test mode holds both outputs low, so every whole-macro deck now sets them to 0 V in the sequencer's .ic, and so does the loop model's divider-delay deck, which starts in test mode too. Copies of the decks that run only the transient's own operating point (ngspice applies .ic only there) were run on commit 01d3885. The tuning-curve deck at tt, ss_hot and ff_cold at 1.71 and 1.89 V and -40 and 85 C, the trim deck at the four corners and on the copy with the PFD fault, and the lock deck at the four corners all converged in dynamic gmin stepping, in 2.5 to 10 s of CPU each. Before the change the curve deck at ff_cold and 85 C fell back to a transient operating point at both supplies, and at ss_hot, 85 C, 1.89 V only source stepping converged. Where both versions converged, the nodes of the filter, control buffer, VCO and bias agree to the six digits of the log. The earlier failures that came and went with the PFD's netlist probably had the same cause, but those netlists were not run again.

`signoff sim signoff/tulsyn.toml vctrl --corner ff_cold --at temp=85 --at vdd=1.71` on commit 01d3885 (whole macro) gives locked_v 0.9712 V, worst_fast_v 0.7015 V and worst_slow_v 0.9861 V with 767 s of CPU, against 0.9713, 0.7017 and 0.9862 V from the same command on commit d3eefc9. At tt, 1.89 V, -40 C the bench gives 0.8640, 0.7512 and 1.0849 V both before and after the change.

Every ngspice run of a command bench now fails when its log shows "Transient op", so a failed operating point stops the bench at once instead of running a transient operating point that can leave a latch metastable.

The same runs showed that the clock buffer's antiphase lock stage (sq_p and sq_n) lands in either of its stable states or at its metastable point in the operating point, depending on the solver's path; the first tank cycles set it, and no reading moved with it. The mode fixes no state for it, so it is left to the circuit.
