.. ------------------------------------------------------------------
.. design_review.rst   review findings of euclase and their cover
.. ------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The findings below come from six rounds: the first review of the plan (DR), a second reading of the plan (SR), the reviews of the bitcell and the engine after they landed (R), the review of the column plan (CR), the review of the converter plan (CV), the review of the replica and column work (RW) and the reviews of the column deck (LN). The table below gives each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet also stands in signoff/pending. Severity is high where the block would miss a row of the specification or its CI budget, medium where a check or fault would pass without proving anything, and low for the project's own housekeeping.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1
     - The engine ignored mismatch. At 40 samples at tt the kit's threshold sigma of about 35 mV at 0.42/0.22 um pulls HSNM mean less three sigma below 30 mV and the worst INL past 1 LSB.
     - high
     - The engine reads the threshold sigma of every device from the kit's mismatch expressions and predicts the sigma of HSNM, write margin and read current. ``size`` holds the margins in mean less three sigma and the read-current sigma at 8%.
     - tests/test_mismatch.py, with a 40-draw ngspice check of one device. The engine's accuracy report compares the predicted sigmas with 40 samples. The rows hsnm_mc and write_margin_mc of ``signoff run``.
   * - DR-2
     - halved_read_buffer cannot fail inl. A half-strength row moves the end-point INL by 0.47 LSB at most, and a read width under 0.84 um falls out of the model bins.
     - medium
     - Read devices are 0.84 um wide or more. The fault entry, the own weight-spread row and the INL case with one half-strength row come with the column.
     - tests/test_sizing.py (test_narrow_read_device_refused, test_sizes_sit_on_grid_and_read_devices_wide_enough). Pending rows euclase:faults:halved_read_buffer and euclase:faults:halved_read_buffer_weights.
   * - DR-3
     - weak_write_nmos cannot fail write_margin. Halving M6 moves the trip by about 20 mV against a margin near 180 mV, and a write that never flipped printed no value.
     - medium
     - A cell that does not flip by 2 VDD prints write_margin_mv = -VDD with write_flipped = 0. The fault was moved to the tail M7 (R-1).
     - tests/test_cell_static.py (test_no_flip). The weak_write_nmos fault run of ``signoff run``.
   * - DR-4
     - ``make`` on a fresh checkout needed build/signoff/cim_column/report.json for the datasheet.
     - medium
     - ``make`` builds no datasheet. The generator runs after ``signoff run`` from its own target.
     - Pending row euclase:views:datasheet, with a pytest case of the generator on a report in tests/fixtures.
   * - DR-5
     - No bench printed read current, which the accuracy stage needs at every corner.
     - medium
     - cell_static prints read_current_na at RBL = VDD and read_current_end_na at RBL = 0.15 V, and the accuracy stage fails on an absent or garbled figure.
     - tests/test_predict.py (test_bad_ngspice_figure_fails, test_missing_run_fails). The accuracy report at tt, ss and ff.
   * - DR-6
     - The comparator's common mode moved with the count, from RBL near 0.15 V at count 16 to 0.38 V at count 0, and its delay bent the transfer curve.
     - high
     - RBL itself is ramped down to one fixed comparator threshold.
     - Pending row euclase:bench:converter, which prints the comparator delay at each count.
   * - DR-7
     - The linearity run cost about eight times its budget (about 11 minutes a run).
     - high
     - A ring of three stages that stops when the comparator trips, replica columns of read stacks only, gear integration checked once against a tight step.
     - Pending row euclase:bench:linearity. The time of each linearity run in the CI time report.
   * - DR-8
     - The fault phase was a serial tail outside the budget, and a build that reran the engine would resize a planted weakness away.
     - medium
     - Every fault entry builds with ``make netlist layout`` from the committed sizes file, never the engine.
     - The fault entries in signoff/cim_column.toml. The time of the fault phase in the CI time report.
   * - DR-9
     - This ngspice runs two OpenMP threads by default, and signoff sets one only for its own runs.
     - low
     - Every run folder written by sizing/spice.tcl holds a .spiceinit with ``set num_threads=1``.
     - tests/test_cell_static.py (test_run_folders_single_thread_low_gmin) on every folder the tests write, and tests/test_engine.py (test_engine_run_folders) on the characterisation's folders.
   * - DR-10
     - Converter, array and integration together needed the full linearity bench at three corners for every iteration.
     - medium
     - The column is built in steps: front end, converter alone from an ideal held voltage, then integration.
     - Pending rows euclase:cells:cim_column, euclase:bench:converter and euclase:bench:linearity.
   * - DR-11
     - About 16 stacks at 0.2 pA for 250 us on 12 fF move the held RBL by several counts during a conversion.
     - high
     - Every RWL is low during conversion, so the leakage is the same at every count and adds to the ramp current.
     - Pending row euclase:bench:linearity, the longer form at ss and ff.
   * - DR-12
     - rwl_rbl_swap passed the bitcell's own LVS, because netgen matches pins by name.
     - medium
     - The [[cell]] entry of bitcell9t declares its port order, so the .subckt line is checked.
     - The rwl_rbl_swap fault run of ``signoff run``, which fails lvs.
   * - SR-1
     - With the RWL-gated device at RBL, zeros written over ones leave Y at VSS, and sixteen rows with input one drop a floating RBL by about two counts over a 2 us pulse.
     - high
     - M9, gated by QB, sits at RBL and M8, gated by RWL, at FTRR, so Y is tied to the footer whenever RWL is high (section 2).
     - Own row weight_zero_share of cell_static. tests/test_cell_static.py (test_weight_zero_share, and the old order as a listed miss). Pending row euclase:bench:linearity for the count 0 taken after zeros are written over ones.
   * - SR-2
     - 0.6 LSB of mismatch, 0.24 LSB of footer bow and 0.5 LSB of quantisation exceed 1 LSB.
     - high
     - The budget of every term is set before the column layout (results/cim_replica.md, section 10). The footer drop stays at 1.48 to 1.59 mV over 40 samples, quantisation is 1/gain (0.246 to 0.291 count at the corners, with gains of 3.44 to 4.06 codes per count), and the worst front end of 40 samples is 0.714 count at tt, so the terms add to 0.97 to 1.00 count, with no room.
     - The INL budget table, from make array-corners, make array-spread and make converter-corners. Pending row euclase:budget:inl until the linearity runs of the column check it.
   * - SR-3
     - Nothing tells the column standby from hold, so the footers never rise, or rise during a write.
     - medium
     - cim_array has a STANDBY input. While it is high both footers sit at VDD, the write clock is blocked and the precharge is held on. The stated wake time is 20 us. The window latch that refuses START in standby comes with cim_replica (pending row euclase:cells:standby_start).
     - Own rows standby_weights and wake_time of the standby_wake bench on the schematic (layout pending).
   * - SR-4
     - The WWL of rows 5 and 6 swapped passes LVS and the linearity bench.
     - high
     - The pattern bench writes the four bit planes of the row number and their complements through the ports of cim_array, and reads each with the inputs equal to the weights and to their complement.
     - Own rows pattern and pattern_mc on the schematic (layout pending). The swapped_wwl fault run of ``signoff run``, which fails spec:pattern.
   * - SR-5
     - A WWL that never rises leaves the half-select flips at 0, so the row passes with nothing written.
     - medium
     - The half_select bench prints flips as the flipped non-target cells plus write_errors.
     - The half_select_no_write fault run of ``signoff run``, which fails spec:half_select. tests/test_half_select.py on a trace with a missed write.
   * - R-1
     - weak_write_nmos weakened M6, whose gate sees the full supply, so at L = 20 um the write margin at ss moved only from 136.9 to 136.8 mV. The trip is set by the WWL-gated tail M7.
     - medium
     - The fault weakens M7. Long tails stay within a factor of 6 of the nominal current and do not fail the row (0.84/20 um reads 114.5 mV at ss). M7 at 0.42/0.175 um, 45 times weaker than the nominal device at ss, read -8.9 mV at ss and failed the row. On the cell re-sized for write settling (R-5) the same tail carries 21 and 369 times less current than the nominal 3.00/1.00 um tail at tt and ss, and reads -15.9 and -87.3 mV there. The attempts are tabled in the patch's header.
     - The weak_write_nmos fault run of ``signoff run``, which fails spec:write_margin at tt and ss.
   * - R-2
     - With M7 at 0.42/20 um on the schematic at ss, cell_static stopped with "Transient op failed, timestep too small", so no row of the run read a value.
     - medium
     - None in the deck. At ss the kit's nfet_01v8 bin of W 0.42 to 0.55 um and L 8 to 20.2 um has PSCBE1 below zero at 0.42/20 um, so the drain current grows without bound as Vds falls to zero and no operating point exists. ngspice's model check, which every run turns off, rejects the size from L = 18.9 um. The deck converges at 0.42/18.5 um, the longest tail that the kit accepts at ss.
     - tests/test_cell_static.py (test_weak_tail_converges_at_ss at 0.42/18.5 um, and at 0.42/20 um as a listed miss).
   * - R-3
     - The review was kept in two tables, each holding half of it.
     - low
     - One table, this one. The second table was removed.
     - This table.
   * - R-4
     - ngspice's default gmin puts 1e-12 S across every junction (0.4 pA at 0.4 V). On the extracted cell at tt leakage read 3.04 pA with it and 0.152 pA at 1e-15 S, HSNM moved by 5 mV and DRV by 29 mV, and at ss and -40 C the cell read as not bistable.
     - high
     - signoff's ``[spice] options`` and every deck that the project runs itself set gmin at 1e-15 S or lower. sizing/spice.tcl refuses a larger gmin.
     - tests/test_cell_static.py (test_gmin_low_enough, with gmin 1e-18 S at tt, and test_run_folders_single_thread_low_gmin on every folder). tests/test_engine.py (test_gmin_bound).
   * - R-5
     - A written weight took milliseconds to settle. The engine had sized the pull-ups to 0.42/0.50 um for static margin alone, so they carried 13.8 pA at tt, and the node that rises after a write of one also carries the gate of M9. With a 20 us WWL pulse, QB came within 10 mV of VDD 220 us (tt), 700 us (ss) and 118 us (ff) after the rise of WWL on the schematic, and on the extracted cell at tt the write of one fell back once WWL fell.
     - high
     - cell_static writes each value with the column's 20 us WWL pulse and prints write_settle_us, and own rows hold it at 50 us at every corner and in 40 samples. The engine characterises gate and drain capacitances in its per-corner deck, predicts the settling by stepping Q and QB through the fitted device equations with the wiring of the layout, and ``size`` holds it with the same 25% guard as the margins. The characterised grid gained lengths of 0.23 to 0.28 um and a width of 3.00 um, because no sizing on the earlier grid met the guarded write margin and the guarded settling at once. The cell was re-sized to pull-ups of 0.42/0.25 um and write devices of 3.00/1.00 um.
     - Own rows write_settle and write_settle_mc of ``signoff run``. tests/test_write_settle.py on generated traces, and the committed cell at tt. tests/test_predict.py (the settling against a second integration and a hand calculation, the guarded limits). tests/test_engine.py (the capacitances against charging by a constant current). The accuracy report.
   * - R-6
     - The engine predicted only on its characterised sizes. ``predict`` on a cell with nfet 0.63/0.50 um and pfet 0.42/0.80 um stopped with "fit: no row of nfet_01v8 w=0.630 l=0.500", so ``size`` moved every device onto the fitted widths and lengths instead of the kit's 0.005 um grid.
     - medium
     - A size that the tables lack is characterised on demand, in one deck per corner with every missing size, and cached under build/engine/ondemand. A size off the kit's grid or outside its model bins is refused. ``predict`` gives the source of every figure. ``size`` starts from the scaled paper sizes, takes coarse steps on the fitted grid and then searches the last move of the write devices, pull-up and pull-down on the kit's grid. The cell moved to pull-downs of 0.600/0.220 um and write devices of 2.835/1.000 um, and its area fell from 66.2 to 64.6 um2 (``signoff run`` of 2026-12-25). The read stack is left at 1.26/1.00 um, because the column's front-end INL over 40 samples already misses its bound at its read-current sigma.
     - tests/test_ondemand.py (a grid size characterised on demand against its grid row, an off-grid cell against a direct characterisation of its sizes, sizes outside the kit, missing, stale and garbled cache entries). test_committed_sizes_are_the_engines in tests/test_predict.py. The accuracy report of the sized cell.
   * - R-7
     - ``accuracy`` stopped with "an ngspice figure of zero has no relative error" where a cell does not write, and wrote no report. A run of the finding's sizing (pull-ups of 0.42/0.15 um) on the present code stopped at R-8 first, because that cell writes at tt and ss and its write does not settle in 12 of 40 samples. A cell that writes in no sample would read -400 mV in every sample, so its write-margin sigma would be the zero.
     - medium
     - A no-flip on both sides is an agreement and a no-flip on one side a miss, reported with both sides and no numeric error, for the write trip, its mean and the write-margin sigma. Any other zero figure of ngspice still fails.
     - tests/test_accuracy.py (no-flip agreement and one-sided misses in both orders, on made-up run logs). No sizing that writes in no sample was run through ``accuracy``.
   * - R-8
     - ``accuracy`` stopped with "a mismatch sample did not settle within the trace" on four of five sizings that differ from the committed cell, and wrote no report.
     - medium
     - A write that does not settle within the trace is a settling time of at least its length. Both sides unsettled is an agreement and one side a miss. The other figures of an unsettled sample still enter the statistics, and the spread of the settling time is compared as a slow tail where a sample does not settle.
     - tests/test_accuracy.py (unsettled corners and samples in both orders). The sections weak_latch, far and slow_write of the accuracy report.
   * - R-9
     - ``accuracy -sizes`` with another sizing took the committed schematic by default, so the engine's predictions of one cell were compared with ngspice runs of another, and the report read as agreements or misses of the sizing that it named.
     - medium
     - ``accuracy`` reads the kind, W and L of every device of the sizes in the schematic and stops before any run where one differs or is missing. The extracted netlist is not checked, since it names the devices of the layout, and a sizing without a layout runs with ``-extracted none``.
     - tests/test_accuracy.py (test_schematic_of_the_sizes, test_schematic_of_other_sizes_refused).
   * - CV-1
     - The skewed-inverter comparator cannot follow the ramp. An inverter with a 0.42/0.50 um pfet (13 pA) tripped 42.6 us (count 0) and 28.8 us (count 16) after RBL crossed its DC threshold, which gives 3.34 LSB of INL with no mismatch.
     - high
     - The comparator is a pfet of 0.84/0.15 um with RBL on its gate, loaded by one unit stack, followed by the NOR that stops the ring. Its delay is 366 to 435 ns at tt, 470 to 548 ns at ss and 205 to 234 ns at ff at counts 0, 8 and 16, a spread of 0.0013 to 0.0020 count.
     - Own row comparator_delay of ``signoff run`` at tt, ss and ff. make converter-linearity (all 17 counts, 0.0028 count at most) and make converter-spread (0.0031 count at most over 40 samples), results/cim_converter.md.
   * - CV-2
     - A 90 ns ring period is out of reach at 0.4 V, and a starved ring whose pull-up is weak runs at the pull-up's pace, so a ramp of one unit on 30 fF gives about 0.12 codes per count.
     - high
     - Each ring stage pulls down through one unit stack and up through a pfet mirror of one. The ring runs at 9.66 us (tt), 18.52 us (ss) and 5.06 us (ff), and doubling the stacks of each stage showed that they set 60 to 63% of the period. The ramp is eight unit stacks in series, and RBL (475 fF) and the charge per count (7.13 fC) were chosen from the measured ring for 3.5 codes per count at tt. The gain is 3.25 (ss) and 3.875 (ff).
     - Own row converter_gain of ``signoff run`` at tt, ss and ff. tests/test_converter.py (test_gain_against_hand_calculation, the gain against the ramp current, ring period and RBL capacitance). results/cim_converter.md, sections 3 and 4.
   * - CV-3
     - One ramp unit takes the gain out of range under mismatch, because one unit stack spreads by 7.6% over 40 draws.
     - high
     - The ramp is a string of eight units in series, which spreads by 2.7% over 40 samples at tt. The gain spreads by 9.7%, from 2.69 to 4.06 codes per count, because the ring period spreads by 9.8%. The least sample is 0.19 above the lower bound.
     - make converter-spread (40 samples at tt, outside CI), results/cim_converter.md, section 7. The gain_mc row of the linearity bench holds it in CI once the column exists (pending).
   * - CV-4
     - A pedestal planned at its worst-case spread leaves the worst sample with no code.
     - medium
     - The pedestal (the preset less the code of count 16) is 19 codes at tt. The worst of 40 samples lies 8 codes below the mean, and the comparator's threshold moves up by 35.5 mV from tt to ff, which costs another 8, so ff reads 11 codes and the least sample at tt 11.
     - Own row converter_pedestal of ``signoff run`` at tt, ss and ff. make converter-spread. The pedestal_mc row of the linearity bench (pending).
   * - CV-5
     - The linearity run does not fit its budget. At p = 7, s = 2 and g = 3.5 a run is 629 ring cycles, about 67 s at 0.1 s a cycle.
     - high
     - The converter bench measured 0.10 to 0.16 s a ring cycle with the counter on the schematic. At the pedestal and gain of this design a linearity run is 799 ring cycles at tt and 714 at ff, about 88 s and 117 s of analysis against the 70 s of the budget table. The counter's 154 devices raise the Newton iterations of each time point from 3.3 to 9.6, and no integration setting that was tried ran faster than the default.
     - results/ci-time.md. The first extracted linearity run is timed when the column exists.
   * - CR-1
     - Node Y of every row with weight one follows RBL through M9, so a count 0 taken with every weight zero sees 16 fewer Y nodes than counts 1 to 16 with every weight one.
     - high
     - Count 0 is taken with every input zero and the same weights, and the code is taken relative to that reference. On a falling RBL, M9 has its source on RBL, so Y follows a slow ramp only in part. On the schematic the 16 Y nodes add 0.8 to 3.5 fF to a 475 fF RBL, which puts weight_offset_counts near 0.05 to 0.13 count (an estimate; the schematic has no junction capacitance on Y).
     - The pattern bench, whose reads are taken relative to count-0 reads with the same weights. The RBL capacitance probe and the weight_offset_counts estimate in results/cim_array.md, section 7. weight_offset_counts itself is measured by the front_end bench of cim_replica (pending).
   * - CR-2
     - The ramp cannot be a whole replica stack at the parasitic RBL.
     - high
     - RBL carries 475 fF, built in cim_array from pfets in accumulation, and the converter's ramp is a string of eight unit stacks in series.
     - The converter bench (own rows converter_gain and converter_pedestal). The RBL capacitance in results/cim_array.md.
   * - CR-3
     - A logic gate per row scatters the window.
     - high
     - Every RWL edge comes from one shared WIN buffer through one transmission gate per row selected by the static IN[i]. A row with IN low passes WINBUF to a copy of the RWL load, so the buffer's edges do not change with the count. With RBL at 1.58 pF, rwl_skew_ns reads 37 to 136 ns over 40 samples at tt, at most 1.7% of the 8.04 us window at ff, inside the 2% of the plan. At 475 fF the same scatter was 5.8% of the window at ff.
     - rwl_skew_ns of the pattern bench over 40 samples (make array-spread), results/cim_array.md.
   * - CR-4
     - The CI budget undercounted the linearity run and left out benches.
     - high
     - The pattern bench reads held RBL without a conversion. With the front-end counts of the replica window it runs 62 to 84 s in CI, two runs at once on two cores, against 20 s in the budget table, and its 43 runs take about 26 minutes of the 47 that CI takes. The linearity bench would pass 60 minutes unless the pattern and front-end reads move into the column's deck (pending row euclase:budget:ci_time).
     - results/ci-time.md.
   * - CR-5
     - Six bits leave no room for the pedestal.
     - high
     - Seven-bit counter and a pedestal from the worst-of-40 spread.
     - The converter bench (own row converter_pedestal), make converter-spread.
   * - RW-1
     - The window at 475 fF is shorter than the logic that ends it. The first replica probe took about 5 us at tt from the trip through the latch and the WIN buffer to the fall of WINBUF, against a window of 4.05 us at tt.
     - high
     - RBL grew to 14 pfets of 4/4 um in accumulation, 1.58 pF on average between VDD and the level of count 16, with three precharge pfets of 96/0.18 um. The WIN buffer moved into cim_replica as one stage behind a NAND whose window-ending edge is the only pfet edge of the loop. The loop takes 1.33, 2.52 and 0.77 us at tt, ss and ff against windows of 14.9, 28.2 and 8.0 us, a share of 0.090 to 0.097. The converter's ramp became three strings of eight unit stacks.
     - Own rows loop_share and loop_share_mc of the pattern bench. The choice of the RBL capacitance in results/cim_replica.md, section 7.
   * - RW-2
     - The RWL edge scatter is 2.9 times its budget at 475 fF.
     - medium
     - The scatter is a term of the INL budget at 1.58 pF, where the window at ff is 3.4 times longer than at 475 fF. Its largest value over 40 samples, 136 ns, is 1.7% of the window at ff, and it adds at most 0.135 count to the INL at ff.
     - rwl_skew_ns of the pattern bench over 40 samples (make array-spread) and the INL budget table of results/cim_replica.md.
   * - RW-3
     - The charge per count must track the cell, which no row held.
     - high
     - The detector compares 16 read stacks on RRBL with one read stack at VDD, mirrored, so its level is a ratio of like devices, and the replica stacks share FTRR and the rows' switch. The charge per count moves by +7.9% at ss and -7.8% at ff from tt against a threefold spread of the cell current. The fault short_replica, one replica stack removed, raises the charge per count by 10 to 12% and fails the row at ss only, where the charge already lies 7.9% above tt. At ff it would pass.
     - Own row front_charge at ss and ff, and the fault short_replica (results/cim_replica.md, section 12).
   * - RW-4
     - A front_inl_mc bound of 0.5 count fails about one fixed seed in three on cell mismatch alone.
     - medium
     - front_inl_mc is bounded at 0.65 count and front_inl keeps 0.5 count at the corners. The chance of passing each bound is drawn from the measured sigma of the row weights and the measured bow of the front end: at 7.74% with the bow, 89.4% of seeds pass 0.65 count. The 40 samples of make array-spread read 0.125 to 0.714 count, one sample past the bound, so front_inl_mc stands in signoff/pending as a miss.
     - make inl-draw (benches/inl_draw.tcl, tests/test_inl_draw.py, which also checks the draw against the review's own). The INL budget of results/cim_replica.md, section 10, and the 40-sample run.
   * - RW-5
     - A largest step of 0.5 us in the window moved the drop of one count by 3.9% at tt against 0.2 us.
     - medium
     - The charge per count is now read from the charge above each held level, and the pattern bench keeps 0.5 us. Halving it to 0.25 us moves the charge per count by 0.40% at tt and 0.24% at ss, but by 0.92% at ff, past the 0.5% of the plan. A largest step of 0.25 us over the whole deck made a run at tt 30% longer, and a grid of time points every 0.25 us inside the front-end windows 110% longer, more than the CI budget holds, so the miss stands in signoff/pending (euclase:bench:window_step).
     - make replica-steps, results/cim_replica.md, section 8.
   * - LN-1
     - The counter costs ten times the rest of the converter in simulation, so a column deck of about 800 ring cycles would not fit CI.
     - high
     - Bits 1 to 6 of the counter are clocked inverters clocked by the bit below, bits 0 and 1 have nfets of 1.00 um on their latch nodes, and the comparator pfet is 1.68/0.15 um, which brings the pedestal to 16, 23 and 7 codes at tt, ss and ff. The counter takes 24% fewer Newton iterations a ring cycle and has 148 devices. In the column the array and the replica put about 4800 equations in the matrix, and one Newton iteration costs about six times that of the converter alone, so the column deck still takes 1170 s at tt and 1711 s at ff on one core (six runs at once). Even without a counter, and with device bypass, the column took 0.135 s a ring cycle. The column deck therefore runs outside CI (signoff/column.toml), and its rows stand in signoff/pending with its figures.
     - results/cim_converter.md, section 11 (counters tried); results/ci-time.md, section 3; make column-corners and column-spread.
   * - LN-2
     - Codes depend on the integration settings. The counter bench read 97 of 129 codes wrong with trapezoidal integration at the default chgtol.
     - high
     - The column deck runs ngspice's default integration with a largest step of 0.5 us, and the counter bench now runs with the same integration and step and reads every code right at tt, ss and ff. The counter bench's earlier step of 3 us read 113, 0 and 33 codes wrong with the default integration. The converter, counter and column benches take reference=1, which runs gear integration with chgtol at 1e-18 C and a tenth of the step. The converter bench gives the codes of its reference at tt and ss, and at ff count 0 reads 55 against 54, because the default integration runs the ring 0.5 to 0.6% slow at every corner. The counter bench reads every code right both ways. The column deck's reference did not finish within 30 minutes at tt and was not run to its end, so the miss stands in signoff/pending (euclase:bench:integration_reference).
     - make column-reference; results/cim_converter.md, section 9; results/cim_column.md.
   * - LN-3
     - halved_read_buffer cannot break a 1 LSB INL, because one weak row moves the end-point fit by at most its own deficit.
     - medium
     - The entry is written with its own patch (row 0's read stack at 0.63/1.00 um), and fails spec:inl. The row reads the column deck, which runs outside CI, so the entry stands in signoff/pending. On a patched copy the column deck reads inl_lsb 0.458, 0.458 and 0.333 at tt, ss and ff, with row 0 at 0.56 to 0.67 of the mean row, so the fault survives the 1 LSB of the specification. halved_read_buffer_weights catches the same patch on weight_spread in CI, and the design is not made worse.
     - The patch run on a copy of the project with the column deck (results/cim_column.md); the fault halved_read_buffer_weights in CI.
   * - LN-4
     - A column deck that meets 70 s on the schematic grows by a fifth with extraction, so its 43 runs would take about 61 minutes of CI on two cores. At ff a ring cycle cost 0.164 s against 0.109 s at tt.
     - high
     - The column-deck run at tt is held to 56 s on the schematic in the plan. It took 1170 s at tt and 1711 s at ff on one core, six runs at once on the machine, 20 and 30 times its share, so it does not enter CI. The array is not drawn yet, so no extracted run was timed.
     - results/ci-time.md, section 3; the corner runs of make column-corners.
   * - LN-5
     - The front-end figures were placed on the pattern deck, so 43 pattern runs would stay in CI beside the column deck.
     - high
     - The column deck reads the held drop of every read as CONV starts to rise and prints front_inl_counts, the charge per count, the loop share and the pattern figures. Because the column deck runs outside CI, the 40-sample rows of the pattern and the front end stay on the pattern bench in CI, and the column deck's 40 samples carry them outside it.
     - make column-spread; the pattern bench in CI.
   * - LN-6
     - A count-0 reference converted first after power-up, standby or idle reads low against later reads.
     - medium
     - None in the circuit; the cim_column report, section 2, states it.
     - None; the column deck converts each count after another read.

2 Listed test misses
====================

The test cases below fail and stay in the suite as expected failures, which do not fail CI.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - Measured
     - Reason
   * - tests/test_pattern.py, test_run_loops_agree
     - loop_other_ns longer than loop_ns by 447 to 527 ns at tt in every front-end read of the committed run (make array-corners)
     - the second measurement is taken between other levels (DET at 0.3 V, RWL at 0.1 V), so it adds part of both edges. The case allowed 300 ns, which was set before the edges were measured
   * - tests/test_cell_static.py, test_gmin_low_enough[write_margin_mv]
     - 152.9 mV at 1e-18 S against 154.5 mV at 1e-15 S before the weight-zero share was moved to a 250 ns window. The case passes since that change (152.889 against 152.890 mV), while writing one still moves by 1 mV.
     - the trip read by the WWL ramp moves with the time steps of the transient, by up to the 1 mV tolerance
   * - tests/test_cell_static.py, test_weak_tail_converges_at_ss[static_tail_outside_kit_ss]
     - no figure, "timestep too small"
     - the kit's model of nfet_01v8 0.42/20 um at ss has no operating point (R-2)
   * - tests/test_cell_static.py, test_gmin_low_enough[leakage_na]
     - 0.1224 pA at 1e-18 S against 0.1246 pA at 1e-15 S (tt, schematic)
     - gmin at 1e-15 S still adds about 2% to the cell's leakage, which lies far below the specification's 1 nA
   * - tests/test_half_select.py, test_disturb_against_vecmin
     - disturb_mv 255.1 mV from the 1 us trace against 241.6 mV from vecmin on the simulator's time points (schematic, tt), on the cell sized for write settling
     - the least Q - QB of a non-target cell now dips between the points of the 1 us trace, so the printed disturb_mv reads up to 14 mV high. A flipped latch stays flipped, so flips, which the row judges, is still caught on the 1 us points
   * - tests/test_cell_static.py, test_weight_zero_share_old_order
     - 0.25 count on the schematic at tt, against the row's bound of 1 count
     - over a 250 ns window the old read-stack order takes little charge from RBL. The move of about two counts in SR-1 needs a 2 us pulse.

3 Weight-zero rows and the read stack
=====================================

With the RWL-gated device at RBL and the QB-gated device at the footer, node Y of a cell whose weight was one sits at VSS. After a zero is written over it, an input of one connects Y to RBL, and Y charges from the bitline. A probe at tt on the schematic placed one cell on a floating 1.5625 fF bitline (a 25 fF bitline shared by 16 rows) with a 2 us RWL pulse. With the old order the bitline fell by 32.6 mV, about 2.1 counts of 15.6 mV. With M9 at RBL and M8 at FTRR the bitline moved by 2 mV.

The own row weight_zero_share holds the move of that bitline below one count, read 10 ns after a 250 ns RWL pulse, about the window of the replica at tt. Until this change it was read 2 us after a 2 us pulse, and it then read 1.64 counts on the schematic at ff against 0.50 after extraction. Runs of cell_static at tt, ss and ff on both netlists (gmin 1e-15 S, 2026-12-24) show two causes.

* When RWL falls, M8's gate overlap drives Y about 190 mV below VSS on the schematic and about 150 to 170 mV on the extracted cell. M9, whose gate QB is at VSS, then conducts from RBL into Y for microseconds. The old reading, 2 us after the fall, held most of that tail, printed now as rbl_edge_counts: 1.60 counts on the schematic at ff and 0.46 after extraction.
* The extracted cell adds its own capacitance to RBL (0.90 fF of wiring in the extracted netlist and the drain junction of M9, 0.36 um2), which the schematic lacks. The same charge moves the extracted RBL by about half as much. The extracted RBL also couples to RWL through 0.066 fF, which lifts it by about 0.48 count while RWL is high and returns it when RWL falls.

Over the window the row now reads 0.82, 0.58 and 1.06 counts on the schematic at tt, ss and ff, and 0.28, 0.17 and 0.42 counts after extraction. The schematic has no junction or wiring capacitance on RBL, so its reading at ff is above the bound while the extracted cell, which the row judges, is below it. The tail after the window belongs to every row with input one, whatever its weight, and the column must bound it (pending row euclase:bench:rwl_edge).

4 Half-select without a write
=============================

The locked half-select row limits only the flips of non-target cells, so a bench whose target write never happens passes it. The half_select bench prints flips as the flipped non-target cells plus write_errors, so the row fails whenever a write is missed, and the fault half_select_no_write, whose patch leaves the WWL of the written row unconnected, must fail the row.
