# Design notes

Each entry is a design failure met while building tulsyn, with its cause and the fix that the design took.

## Operating point of the whole macro

The first whole-macro decks spent 8 s of CPU on every operating point, before the transient started. ngspice's direct Newton and both kinds of gmin stepping failed and only source stepping converged. The cause is the dynamic nodes of the TSPC flip-flops and of the release sequencer, which float while ref_clk is low and have no DC path. The decks now go straight to source stepping (`noopiter gminsteps=0`), which converges in about 1.5 s, and the release sequencer's state is set with `.ic` on `ready` and `ready_b`.

## Integration method and the trim reading

A test-mode reading with gear integration and 20 ps steps gave 22.718 MHz at code 0 (tt), 0.27 % below a run with 10 ps steps (22.780 MHz). Gear's numerical damping slows the tank, and a 0.3 % error is a tenth of a band step, so the trim could pick the wrong code near a boundary. The trapezoidal method at 20 ps steps reads 22.780 MHz (within 25 ppm of the fine run) at half the CPU time, so every whole-macro deck uses it.

## Test mode held the dividers in reset

The first release sequencer held the PFD and both dividers in reset while test_en = 1, as the block table first read. div_out then never toggles in test mode, and the trim has nothing to read. Freeing only the dividers would let them run on when test_en falls, and the loop would start with up to a reference period of phase error. test_en now resets the PFD alone. When it falls, the PFD stays in reset, both dividers are reset for one reference cycle, and all three are released together just after a ref_clk rising edge.

## The pump's dummy buffer could not carry a pump current

The first dummy-node buffer had 20 uA tails. With only UP or only DN on, the buffer must sink or source the whole 100 uA that is steered to the dummy node, so the node collapsed to 0.03 V (UP on) or rose to 1.73 V (DN on). The idle leg's booster then railed, and the railed UP booster moved the DN current by up to 2 %. The first cp_match bench hid this because it measured UP alone and then UP and DN together. Each tail of the buffer now carries about 145 uA, so either input pair alone can carry a full pump current, and cp_match holds UP alone and then DN alone. The dummy node now stays within 110 mV of the output at every corner. The cost is about 0.5 mW.

## The buffer's NMOS tail starved at ss_cold

A 1 um copy of the 4 um bias line gave the NMOS tail 68 uA instead of 130 uA at ss_cold. The tail now has a diode of its own, fed from the PMOS gate line.

## Reset pulse of the PFD at ss_cold

With no added delay the reset loop of the PFD already gave 363 ps at ss_cold, over the 350 ps limit, because the NAND that detects UP and DN both high is the slowest stage at low supply and cold. Its pull-down stack and the clear discharge device were widened, which gives 340 ps at ss_cold and 202 ps at ff_cold. No delay chain is added, because the spread between the two corners (a factor of 1.68) already nearly fills the window (1.75).

## Divider reset after test mode was short

The divider reset after test_en fell was asserted through the first synchronising flip-flop and an inverter and released through the second, so it lasted one reference cycle less one gate delay, under the 40 ns it needs. The fall of test_en now asserts the reset directly, and only the release is synchronous. The reset lasts 48 to 79 ns depending on the phase of test_en.

## VCO start-up at ss_cold

The VCO did not oscillate at ss, 1.71 V and -40 C, with or without a kick on the tank. The operating point shows 0.35 mA in the whole VCO, with the tail's drain at 1.69 V. The tail is in triode, because the cross-coupled PMOS and NMOS pairs need about 1.69 V of Vsg plus Vgs at that corner.

## Level shift of the control follower

The first control follower was a PMOS source follower with a level shift of 0.36 V at tt and 0.6 V at ss_cold. At ss_cold its output reaches the 1.71 V rail above vctrl = 0.95 V, so the 0.5 to 1.2 V input range is lost. Any single-device follower fails one end of the range.

## Kvco of the first VCO

The first VCO had 57 MHz/V at the locked voltage at tt (band 3, 0.92 V), so the loop's unity-gain frequency was 0.61 MHz against the 1 MHz that the filter is sized for, and the lock rang for 3 us. Over 0.5 to 1.2 V the least Kvco was about 50 MHz/V in band 0, and band 7 had about twice the Kvco of band 0, because Kvco grows with the cube of the frequency when a fixed varactor tunes a smaller total capacitance.

## Bench faults

- The divider bench's measure of the fifth falling edge asked for an edge that never came, so its duty figure was never found.
- ngspice's control-section vectors are lost when `tran` or `linearize` opens a new plot, so loops that count across runs keep their counts in shell variables.
- `signoff sim --at vdd=1.71,temp=85` reads as a list of vdd values; two `--at` options are needed.
