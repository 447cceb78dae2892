Design review
=============

The plan of tulsyn was reviewed before any circuit existed, and a second
reading of the plan and the specification followed once the first circuits
were planned. Each finding below was worked as a concrete case. The table
keeps the failing case, its severity, the fix that the design took (or the
reason for none) and the bench or row of this project that covers it. Rows
named in the last column are printed by ``signoff run signoff/tulsyn.toml``.
Own rows are the project's, in ``signoff/tulsyn.toml``. Locked rows carry the
specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactors load the control node with about 2 pF against a C3 of
       0.17 pF, which pulls the third pole to 1.2 MHz and leaves 23 deg of
       phase margin.
     - blocking
     - ``ctrl_buf`` isolates the varactors. Its input (30 fF or less) is
       counted in C3.
     - locked rows third_pole and phase_margin at every corner, with the
       filter loaded by ``ctrl_buf`` in the loop bench; own rows
       ctrl_buf_pole and ctrl_buf_input
   * - R2
     - With the varactor gates on the tank, Kvco falls to zero near 1.08 V
       and turns negative, so the loop can latch at the rail at power-up.
     - blocking
     - The varactor gates are AC-coupled through MIM capacitors and biased
       from the replica in ``ctrl_buf``, so inversion stays out of reach.
     - own row vco_monotonic (no sign change of Kvco from 0 V to vdd in
       bands 0 and 7, every corner)
   * - R3
     - A 90 um2 PMOS mirror pair gives 4.35% mean plus 3 sigma at 27 C and
       about 5% at -40 C.
     - blocking at the cold corners
     - PMOS mirror devices of 400 um2 or more and NMOS of 200 um2 or more,
       designed to 3%.
     - locked row cp_mismatch, 30 samples at four corners (schematic until
       the pump is drawn)
   * - R4
     - The closed-loop pole next to the zero sets the settling: 2.4 us at tt
       and 3.0 us at ss_hot.
     - blocking at ss_hot
     - Budget 2.4 us at tt and 3.0 us at ss_hot, loop sized for 1.05 MHz.
       The 2 us stretch row is unmet by this sizing.
     - locked rows lock (every corner) and lock_time_stretch
   * - R5
     - Free-running dividers after en or test_en close the loop with up to
       40 ns of phase error, which rails the pump node and fails start-up
       at some phases.
     - blocking
     - ``release`` holds the PFD and both dividers in reset and frees them
       together just after a ref_clk rising edge.
     - own row release_phase (test_en falls at several reference phases,
       first div_out edge within 2 ns of the next ref_clk edge); lock bench
       starts from that release
   * - R6
     - The test gate cannot settle C2 through R2 and R3 in 1 us.
     - degrades lock margin
     - The trim holds test_en for 15 us before its first reading. The gate is
       sized as an NMOS pass device at vdd/2, ss, -40 C.
     - own row test_gate_hold (filter bench, C2 charged through the gate
       from 0 V for 15 us)
   * - R7
     - The simple equations drop the R3/C3 lag, so the margin is 55.5 deg at
       tt and 52 deg at ss_hot, failing when Kvco is 16% steep.
     - degrades margin
     - C3 near 0.08 pF with ``ctrl_buf``, and Kvco at the locked voltage kept
       within 0.65x to 1.45x of the sizing value.
     - locked row phase_margin; own rows vco_kvco_low, vco_kvco_high and
       loop_kvco
   * - R8
     - Each trim costs 0.5 to 0.9 us of simulation and three benches trim
       again, so CI needs 200 to 230 core-minutes.
     - degrades margin
     - A trim is one test-mode run: it starts from the state that the 15 us
       hold leaves (tank kicked, release count done), settles 200 ns, then
       steps the code upward, settling each code 10 ns and reading one whole
       div_out period. The whole-macro decks use trapezoidal steps of 20 ps.
       A trim costs about 3 core-minutes, three times the plan's one
       core-minute (see the README's results).
     - CPU times recorded in the README's results
   * - S1
     - The dividers are held in reset while test_en = 1, so div_out gives
       no frequency for the trim to read.
     - blocking
     - test_en resets the PFD only. When test_en falls, the PFD stays reset,
       the dividers are reset for at least one reference cycle, and all three
       are freed together after a ref_clk edge.
     - every trim reads div_out in test mode; own rows release_test_count,
       release_test_idle, release_reset and release_phase
   * - S2
     - At 65 MHz/V a part half a 3% step low plus 10 MHz of drift needs
       1.28 V, above the control range, while three exact process models
       each have one lucky trim residual.
     - degrades range
     - Varactors in three groups with gate biases 0.33 V apart, which
       flattens Kvco across 0.5 to 1.2 V (band 0 within about 1.25x), and
       a bench that takes half the largest measured band step, both signs,
       on the part's measured tuning curve at each supply and temperature.
       The 85 MHz/V floor across both end bands is not met: band 7 has
       about 1.7x the Kvco of band 0, and the two own Kvco rows leave
       1.7x in all (see the design notes).
     - own rows vctrl_worst_fast and vctrl_worst_slow (three processes, four
       supply and temperature settings); own rows vco_kvco_low and
       vco_kvco_high, unmet and on the pending list
   * - S3
     - No bench shows the stability of the pump's dummy-node buffer, which
       can ring without moving any locked row.
     - degrades margin
     - The buffer is a subcircuit of its own whose loop is opened in a bench
       at both ends of the control range.
     - own row cp_buffer_stability (60 deg or more at 0.5 and 1.2 V, every
       corner), loaded by the dummy switches and an estimated wire; the
       extracted dummy node comes with the pump's layout, which is on the
       pending list (cp_layout). The control buffer, an amplifier in
       feedback too, has own row ctrl_buf_stability.
