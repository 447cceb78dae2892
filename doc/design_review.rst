Design review
=============

The plan of tulsyn was reviewed before any circuit existed, and a second
reading of the plan and the specification followed once the first circuits
were planned. A third reading took the landing in which every row stands,
reran its CI twice on a clean clone and timed the trim deck with each
solver lever; its findings on CI's cost and the set-up are R21 to R27 and
R30 (R20, R28 and R29 belong to the spur and noise work that follows). R31 to
R39 come from drawing the 1 GHz path, and R40 from the power-down
bench's conditions.
Each finding below was worked as a concrete case. The table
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
       corner), loaded by the dummy switches and the extracted wiring of
       the drawn pump (R16). The control buffer, an amplifier in feedback
       too, has own row ctrl_buf_stability.

Review of the whole loop
------------------------

The netlists, benches and CI run of the whole loop on transistors were read
and that CI was rerun on a clean clone. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Phase margin 52.0 deg at ss_hot, where the filter's vctrl/vcp
       transfer lagged 3.1 deg at 1 MHz against 1.3 deg at tt. The margin
       was taken to vctrl, so the control buffer's pole was left out, and
       the filter was sized for about 58 deg at tt.
     - degrades margin
     - The cause was the bench: a 1 TOhm bias let picoamperes of leakage
       pull vcp to 53 mV at 85 C. vcp is now held through an inductor,
       the transimpedance is taken to vtune with the varactors on it, and
       the filter is sized for 60 deg at 1.05 MHz at tt (C2/C1 = 20,
       R3 = 27 kOhm).
     - locked rows phase_margin, bandwidth_typical and third_pole at every
       corner
   * - R10
     - The loop bench put the locked voltage 35 mV above the whole loop's
       final vctrl at tt.
     - degrades every row read from the curve
     - The staircase settled each level for 8 ns while the varactors'
       AC-coupled gates recover with about 50 ns, so it read behind the
       static curve. Levels now settle 200 ns, 0.2 V apart, read through a
       monotone cubic.
     - ``make agreement`` on the last CI run: the loop bench's locked_v
       against the lock bench's final_vctrl_v at every corner, within
       10 mV
   * - R11
     - No bench showed that the pump delivers charge in proportion to a
       small phase error.
     - degrades spur, unshown
     - Own bench pfd_gain: the real PFD into the drawn pump, net charge per
       reference cycle at -100 to 100 ps, with both PFD inputs driven and
       loaded alike. The pump's switches sit beside the well gap with short,
       spaced drives, and the PFD drives them through tapered inverters
       with its complementary outputs in step.
     - own rows pfd_gain (0.8 to 1.2) and pfd_offset (within 25 ps) at
       every corner; both are unmet on the drawn pump after three recorded
       attempts (gain 0.93 to 1.44, offset -13 to -49 ps) and stand on the
       pending list; pfd_reset is met (202 to 318 ps)
   * - R12
     - vco_buf_load read 3.1 fF where the coupling capacitors suggested
       9 fF, unchecked.
     - wrong figure, possibly
     - An .ac admittance at the operating point, an ammeter reading and a
       finer transient agree with the transient method. The input stage is
       about 3.7 fF with Miller, and the self-bias resistor seen through
       the inverter's gain cancels most of it. The bench now drives the
       VCO's measured swing (0.42 V around 0.45 V) and checks a kit MIM
       against its own .ac value within 2 %.
     - own row vco_buf_load
   * - R13
     - CI took 57 minutes, with a trim in 20 bench runs each reading all
       eight codes.
     - degrades margin
     - The simulated tester stops after the first code above 25 MHz, and
       the tuning curve ends one level after the highest frequency its
       bench reads.
     - CPU per bench, CI's CPU and wall time in the README; the target is
       not met: the CI run of 7749f02 used 436 core-minutes (3366 s wall),
       with the extracted pump, its Monte Carlo and the PFD benches in it
   * - R14
     - The crossings were not run.
     - unknown
     - ``make crossings`` runs each block's shortest bench at ff, 85 C,
       1.71 V, at ff with high and ss with low passives, and at sf and fs.
     - doc/corners.md
   * - R15
     - cp_mismatch read -3.45 % at ss_hot on the schematic.
     - degrades margin
     - The DN diode and source are 400 um2 each at 4 uA per square, which
       gave 2.79 % at worst on the schematic.
     - locked row cp_mismatch, 30 samples at every corner, on the drawn
       pump's extraction
   * - R16
     - boost_loops and cp_buffer break loops inside the pump, which the
       flat extracted cell does not allow.
     - blocks those rows on the drawn pump
     - Both benches keep the leaf cells on the schematic and load the nets
       between them with the drawn pump's extracted wiring (dummy 140 fF,
       cascode gates 104 and 113 fF, x 96 fF, y 86 fF, from signoff extract
       of the layout of commit 7749f02). A run with the
       boosters' inner nodes loaded too gave 74.5 deg at worst.
     - locked rows boost_up_stability and boost_dn_stability, own row
       cp_buffer_stability
   * - R17
     - The model's lock time rests on the band table's absolute frequency:
       a curve 0.4 % slow at tt gives 1.28 us against 1.76 us, so each
       0.1 % moves model_lock_time by 5 to 10 %.
     - blocks model_lock_time while R10 is open
     - The band table is read in test mode at the corner, settled as the
       tuning curve is (200 ns before each level, 20 VCO periods), at vdd/2
       and 0.1 V below. The lock bench prints the model's final vctrl
       against the transistors' beside the lock time.
     - locked row model_lock_time at tt and own row model_vctrl at every
       corner: in the lock bench of the CI runs of commits 428ebec and
       a6f8adc (the same figures) the model locks in 2.00 us against
       1.92 us at tt (4.2 %), within 4.3 to 12.5 % at the other corners,
       and its final vctrl lies 3.6 to 6.7 mV below the transistors'
   * - R18
     - A pump netlist patch never reaches a bench that simulates the
       extracted pump, and one DN unit left open moves the model's spur
       only to about -76 dBc, which passes.
     - blocks fault_circuit_model
     - The planted fault is in the PFD, a schematic block whose reset pulse
       the model takes from the PFD's own deck: one NMOS of the NAND that
       starts the reset is 1.5 um long instead of 0.15 um.
     - fault pfd_reset_slip, caught by pfd_reset (359.8 to 434.6 ps at tt
       on a patched copy); with its 381.4 ps reset pulse and the other tt
       parameters of a spur bench run, the model's spur moves from -136.7
       to -127.7 dBc (design notes, The PFD fault and the loop model)
   * - R19
     - Sized for 60 deg at 1.00 MHz the zero falls to about 242 kHz, and a
       part half a band step off at ss_hot ends near -105 ppm.
     - blocks lock of real parts at ss_hot
     - Sized at 1.05 MHz, the zero is at 236 kHz by the sizing script;
       the parasitic poles left no higher zero for 60 deg.
     - the loop model's records (doc/model_records.md, make records): at
       ss_hot a part half a band step fast starts 179 mV below vdd/2 and
       ends its 3 us run at -88.3 ppm, one half a step slow starts 126 mV
       above and ends at +56.8 ppm; at ss_cold -88.8 and +46.1 ppm
   * - R20
     - The model's pump was DC tables only, so ref_spur read -136 to -131
       dBc while the PFD into the drawn pump has a static offset of -14 to
       -41 ps; the charge that flows each cycle as the width difference and
       back as the switches' transients was not seen.
     - a spur figure no designer would accept
     - Every bench that runs the model measures the PFD into the extracted
       pump with equal edges at the locked voltage over one whole reference
       period, and the model puts the transistors' charge less the tables'
       on C1 after each PFD event, in 154 time bins. A new own row,
       model_static_offset, compares the model's phase at the PFD's inputs
       with the transistors' at the end of the lock bench's 3 us run.
     - ref_spur at every corner from the spur bench (-89.6 dBc at tt in
       ``signoff sim`` of the code of commit da891cb); model_static_offset,
       pending with 11.8 ps at tt; the transistor spur record (``make
       spur-record``, doc/model_records.md)
   * - R21
     - CI took 97 minutes and 657 core-minutes, and two reruns each ran a
       bench past its 60-minute limit (loop at tt, vctrl at ff_cold,
       85 C), so no time limit had room.
     - blocks every later change
     - Levers measured one by one on one deck at one corner before they
       were kept (design notes, CI's cost cut lever by lever): the
       test-mode readings on a top level without the idle PFD, pump and
       sequencer (3.3 to 3.4x, within 13 ppm of the whole macro), KLU in
       the whole-macro decks (1.2 to 1.4x, same readings), the loop model
       built once by make, the pump's Monte Carlo without a reparse, and
       R21a. Every time limit is at least twice its bench's longest run.
     - the cost table that ``.ci/run`` prints from every run's own log;
       README, Cost, from the CI run of commit 599340c: 47.9
       minutes and 349 core-minutes, from 97 and 657; the aim of 40 and
       300 is not met and stands on the pending list as ci_cost
   * - R21a
     - At ff_cold, 85 C, 1.71 V the curve deck's operating point failed
       and ngspice silently ran a transient operating point for more than
       28 minutes of CPU; latches may start metastable.
     - blocks CI, hides wrong states
     - The release sequencer's test_en synchronizer outputs (t1_b, t2_b)
       float while ref is low, leak to about 1 V at ff, 85 C and take the
       PFD half out of reset. Test mode holds them low, so the whole-macro
       decks set them with the sequencer's .ic.
     - every ngspice run of a command bench fails on "Transient op" in its
       log; the operating-point record in the design notes (Operating point
       with the test_en synchronizer floating)
   * - R22
     - Wire loads sat on top-level nets only, and divider_speed read the
       top of its sweep (1.6 GHz), a floor and not the divider's maximum.
     - overstates margin
     - Every inner net of div5, div8, pfd, vco_buf and release carries an
       estimated load from a floorplan sketch at 0.2 fF/um of metal 1; the
       PFD's set devices were widened to keep pfd_reset within 350 ps. The
       divider bench sweeps until the divider itself miscounts.
     - divider_speed reads 2.025 GHz at ss_hot (div5 miscounts at
       2.05 GHz); design notes, Estimated wire loads inside the fast blocks
   * - R23
     - signoff's table labels every transistor row "on the schematic", the
       extracted pump's rows included.
     - wrong label
     - signoff calls a row "on the schematic" when any cell of its bench
       has no layout; no configuration key changes that. The README gives
       each row's view.
     - the pending row table_view_label, whose reason starts with 'tool:'
   * - R24
     - scripts/records_table.py imported from benches/, the one import
       against the flow.
     - structure
     - What both use is in scripts/records.py.
     - tests/test_imports.py
   * - R25
     - ``make lock`` overwrote the committed lock plot.
     - a source changed by a run
     - The plot is written under build/lock, and ``make datasheet`` copies
       the plot of the run it reads into doc/.
     - ``make lock`` on a fresh clone of commit f0536f3 with an empty
       HOME left the work tree clean
   * - R26
     - Lock time grew to 2.12 us at ss_cold, cause untraced.
     - unknown
     - The transistors and the model with ideal switching both reach
       200 ppm by 0.6 us and then follow the slow pole beside the filter's
       zero (R4) to 2.12 and 2.32 us; the PFD's first pulses only pull vctrl
       33 mV lower for a few cycles. No design change: the row is a stretch
       row.
     - design notes, Lock time past the stretch goal at ss_cold
   * - R27
     - Style: a false comment in the PFD gain deck, pins and register map
       in two documents that differ, a driver pasted into eight decks,
       benches named like blocks, silent long runs, notes by date.
     - hard to carry on
     - The gain deck's comment is true and its two runs share one set of
       measures; the datasheet alone holds the pins, trim steps and
       register map; the driver and the loaded bias block are included
       from benches/parts; the decks of pfd, ctrl_buf, cp_buffer, release
       and vco_buf end in _tb; every ngspice run of a command bench prints
       what it runs and how long before it starts; the design notes are
       grouped by block.
     - the style reading at the next review
   * - R28
     - The review's 6 us transistor record showed a line at 12.5 MHz, half
       the reference, of about -66 to -68 dBc, larger than the 25 MHz line,
       which the model has no mechanism to make.
     - an unseen spur of the product
     - The circuit makes it: the release sequencer's counter keeps
       toggling on ref after release, its first stage loads ref with a
       charge that depends on its state, and the reference edge at the PFD
       alternates by 4.0 ps at tt and 4.7 ps at ss_hot. A new own row,
       spur_half_ref, reads the line from vtune in the lock bench's last
       0.96 us at every corner. The counter now stops once ready is set,
       and the lock bench at ss_cold, where the line was largest, reads
       -92.0 dBc against -57.9 dBc before.
     - spur_half_ref at every corner; the transistor spur record
       (doc/model_records.md) and the design notes (Half-reference line
       from the release counter)
   * - R30
     - ``make lock``, the first command of the README, failed on a fresh
       clone with an empty HOME: the lock bench found no pump layout,
       because only ``make test`` drew it.
     - blocks the first use
     - ``make lock`` depends on the Python environment, the layout and the
       model build.
     - tests/test_make.py (a dry run of ``make lock`` in a fresh clone draws
       the pump before the bench); ``make lock`` on a fresh clone of commit f0536f3 with an empty
       HOME ran in 28 minutes to -14.05 ppm, 1.92 us and 5.62 mW at tt
   * - R31
     - Signoff's extraction keeps every finger as its own device, so the
       VCO core's 34 MOS instances become 356 devices, and the kit's
       varactor model carries its body resistance per instance, so a
       finger-by-finger core reads a Q of 359 against 118 on the schematic.
     - a tank loss that the layout does not have, and a slower macro run
     - ``scripts/join_fingers.py`` joins each drawn device's fingers back
       into the schematic's instance with its nf, keeping Magic's
       capacitors, for the macro's benches through ``extracted``. The
       core's cell deck reads a Q of 135 joined and runs in 2.1 s against
       18.7 s finger by finger; a trial of the macro on it ran the lock
       bench's 3 us run in about the CPU of the schematics.
     - the design notes (Fingers of the extraction, The drawn core in the
       macro); drawn_path_in_macro on signoff/pending until the macro
       holds the core
   * - R32
     - Extraction gives lp and ln no inductance or resistance, and across a
       core of about 350 um they are not small against the coil.
     - a tank loss and a frequency shift that no bench saw
     - ``spice/tank_wire.sp`` puts 0.3 Ohm and 37 pH in series on each side
       between the core's pins and the coil, from the drawn straps and the
       kit's sheet resistance. It goes into every bench that holds the
       coil together with the core's extraction.
     - the cell deck of the core (vco_cell_band4); drawn_path_in_macro on
       signoff/pending for the macro's benches
   * - R33
     - The VCO's frequency rows read the process spread, not the layout:
       no row saw a core that the drawing made slower, or a trim range
       that a slow core would leave.
     - a layout shift of two bands could pass
     - vco_cell_band4 compares the extracted core's band 4 with the
       schematic's at tt within one band step (3 %); trim_margin holds
       code 0 and code 7 one largest band step beyond 1 GHz at every
       corner.
     - vco_cell_band4 (signoff/vco.toml) and trim_margin
   * - R34
     - The kit's MIM generator clamps a capacitor over 30 um with only a
       message, so the 45 um coupling capacitors would have drawn 1.8 pF
       instead of 4 pF, and the fixed capacitor put its whole bottom plate
       on ln.
     - a tank that LVS would pass at the wrong size, and an asymmetric tank
     - Each coupling capacitor is four 22.5 um units and the fixed
       capacitor two halves of opposite orientation. tank_asymmetry reads
       lp against ln on the extraction at tt.
     - tank_asymmetry (signoff/vco.toml); vco.toml's LVS
   * - R35
     - With the drawn vco_buf and div5 extracted, the divider's first
       edge after the release comes about 0.4 ns later, and release_phase
       reads 2.12 ns at ss_cold against 2 ns; with the drawn core as well,
       model_lock_time reads 24.4 % at tt against 20 %.
     - rows met on the schematics that the layout breaks
     - Not mended yet, so the macro's benches keep the schematics: the
       divider's release is to take about 1 ns off its first edge, and
       the model's first cycles after the release are to follow the
       transistors' control-voltage dip.
     - release_phase and model_lock_time; drawn_path_in_macro on
       signoff/pending
   * - R36
     - The first drawing of the clock buffer made its inner nets 10 to 40
       times the estimates (sq_p 33.9 fF against 2 fF), and the squarers
       could no longer overturn the lock stage: clk_out did not switch at
       three corners.
     - a macro without a clock
     - A compact drawing with each inverter's devices facing one channel
       brought the inner nets to 2 to 12 fF, and the input stages and
       squarers are 1.5 times as wide, so at ss_cold the buffer squares
       0.27 V a side (the VCO's weakest is 0.35 V).
     - buffer_duty (signoff/vco_buf.toml) at every corner
   * - R37
     - The first drawing of div5 put each device in its own guard ring
       with every terminal on a track, and it counted only to 0.875 GHz at
       tt.
     - a divider slower than the VCO
     - Every series stack is one diffusion strip, so its inner nodes carry
       no wire; the drawn div5 counts to 1.25 GHz at ss_cold and 1.4 GHz
       at ss_hot.
     - div5_speed (signoff/div5.toml)
   * - R38
     - Magic's extraction with the kit's rules adds the metal 4 over metal
       3 overlap inside every MIM unit beside the MIM model, under a top
       plate at the same node, about 45 fF a 22.5 um unit.
     - every MIM capacitor reads about 4 % large in every extraction
     - Not mended: the extraction is signoff's. It lowers the drawn core's
       band 4 by about 2.2 % of the 7.0 % that vco_cell_band4 misses by.
     - vco_cell_band4 on signoff/pending, with the split of its miss
   * - R39
     - The estimated wire loads of 0.2 fF/um undercount nets that span
       rows by 2 to 6 times against the drawn div5 (73 fF extracted
       against 19.8 fF over its inner nets).
     - div8, the PFD and the release sequencer, still on estimates, read
       fast
     - Not mended yet: those blocks are not drawn.
     - their drawings and extractions
   * - R40
     - With en low, div5's dynamic nodes have no driven path; the decks'
       1 GOhm shunt grounds them, a chip floats them.
     - en-low current above 10 uA at ff_cold
     - Not mended yet; the documents state the condition.
     - powerdown_floating_nodes on signoff/pending
