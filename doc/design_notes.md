# Design notes

Each entry is a design failure met while building tulsyn, with its cause and the fix that the design took.

## Operating point of the whole macro

The first whole-macro decks spent 8 s of CPU on every operating point, before the transient started. ngspice's direct Newton and both kinds of gmin stepping failed and only source stepping converged. The cause is the dynamic nodes of the TSPC flip-flops and of the release sequencer, which float while ref_clk is low and have no DC path. The decks now go straight to source stepping (`noopiter gminsteps=0`), which converges in about 1.5 s, and the release sequencer's state is set with `.ic` on `ready` and `ready_b`.

## Integration method and the trim reading

A test-mode reading with gear integration and 20 ps steps gave 22.718 MHz at code 0 (tt), 0.27 % below a run with 10 ps steps (22.780 MHz). Gear's numerical damping slows the tank, and a 0.3 % error is a tenth of a band step, so the trim could pick the wrong code near a boundary. The trapezoidal method at 20 ps steps reads 22.780 MHz (within 25 ppm of the fine run) at half the CPU time, so every whole-macro deck uses it.

## Test mode held the dividers in reset

The first release sequencer held the PFD and both dividers in reset while test_en = 1, as the block table first read. div_out then never toggles in test mode, and the trim has nothing to read. Freeing only the dividers would let them run on when test_en falls, and the loop would start with up to a reference period of phase error. test_en now resets the PFD alone. When it falls, the PFD stays in reset, both dividers are reset for one reference cycle, and all three are released together just after a ref_clk rising edge.
