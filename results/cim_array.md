# cim_array report

cim_array is the storage and read front end of the compute-in-memory column. It holds 16 rows of bitcell9t between two dummy rows, the write path, the RBL precharge and load, one RWL switch for each row fed from the shared WIN buffer, and the FTRR and FTRW footer drivers with STANDBY. The WIN buffer and the window latch that drives it belong to cim_replica (results/cim_replica.md), which the benches of this report include, so every window below is timed by the replica. The converter is a separate cell. The netlist cells/cim_array.spice is typed out by cells/cim_array.tcl and holds only nfet_01v8 and pfet_01v8 of the kit. It has no layout yet.

Every figure below comes from runs of 2026-12-24 and 2026-12-25 on the schematic at 0.4 V and 27 C, with gmin at 1e-15 S and one thread for each ngspice run. The bitcell of these runs is the one sized on the fitted grid (pull-downs 0.84/0.22 um, write devices 3.00/1.00 um). The cell was re-sized on the kit's grid on 2026-12-25, and the figures of its signoff run are in the README and in signoff/pending. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `make array-corners`, first part: `signoff sim signoff/cim_column.toml pattern standby_wake --corner tt,ss,ff --samples 0` (2026-12-25, the same figures as on 2026-12-24) |
| B | `make array-spread JOBS=4`: `signoff sim signoff/cim_column.toml pattern --corner tt --samples 40` (2026-12-25) |
| C | `make array-corners`, second part: `signoff sim signoff/crossings.toml pattern standby_wake --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot --samples 0` (2026-12-25; ss_cold of the pattern bench only) |
| D | ngspice probes of single devices, of the RWL switch and WIN buffer, of the RBL load and of the precharge, in scratch folders outside the repository, on the array at 475 fF before the replica window (sections 2, 6, 7 and 8) |
| E | each fault's patch applied to a clone of the project and `signoff sim signoff/cim_column.toml pattern --corner tt,ss,ff --samples 0` run there (section 9, 2026-12-25) |

## 1 Ports

The ports of cim_array are given in the following table.

| Port | Direction | Function |
|---|---|---|
| RBL | inout | read bitline, precharged to VDD |
| FTRR | output | read footer, the return of every read stack, for the replica stacks and the converter |
| WINBUF | input | the WIN buffer's output from cim_replica, to every RWL switch |
| IN0 to IN15 | input | one-bit inputs, static from before the window to the end of the read |
| ROW0 to ROW15 | input | row selects of the write, several may be high at once |
| D | input | write data, changed only while WCLK is low |
| WCLK | input | write strobe |
| PRE | input | high precharges RBL |
| STANDBY | input | high raises both footers to VDD, holds the precharge on and blocks the write strobe |
| VDD, VSS | supply | 0.4 V and ground |

## 2 Circuit

The 16 rows are bitcell9t instances that share WBL, WBLB, RBL, FTRR and FTRW. One dummy row lies above them and one below, with WWL and RWL at VSS, so they are never written or read, and with their Q tied to VDD and QB to VSS. A dummy row therefore holds weight zero for certain, its M9 stays off and its node Y never joins RBL, and every shared line sees 18 identical cells, as it will in the tiled layout.

The write path has one wwl_driver for each row (the project's NAND and inverter, unchanged), clocked by WCLK gated with the complement of STANDBY. WBL and WBLB come from cim_write_driver, which is one column of the logic of write_mux4 with pull-ups of 12/0.15 um in series and pull-downs of 8/0.30 um. The 0.84 um devices of write_mux4 charged the 18 M6 gates of the column to only 0.23 V in the 25 us write strobe at ss (run D), so the weight one was never written there. The array can write several rows at once, which the benches use to write a pattern in two strokes.

RBL is precharged by three pfets of 96/0.18 um whose gate PREB is the NOR of PRE and STANDBY, buffered by two inverters (the last of nfet 48/0.30 and pfet 64/0.15 um). At L = 0.15 um the kit's pfet is strong, but its off current at ff (0.21 nA at RBL = 0.16 V for 24 um, run D) equals the converter's ramp, and over the 22 us from the opening of a window to its sample it alone would lift a held RBL by 6 to 10 mV at ff. At 0.18 um the on current at ss is 7 times lower for the same width, and the off current at ff 146 times lower (6.3 pA for 96 um). RBL carries 14 pfets of 4.00/4.00 um in accumulation, each with its gate on RBL and its source, drain and n-well at VSS. Their capacitance stays near that of the oxide over most of the range of RBL, 306 fF between 0.15 and 0.25 V and 344 fF between 0.25 and 0.35 V for 50 um2 at tt (run D), and falls toward the low end, so the drop of a count grows as RBL falls (section 5). With the 18 rows and the precharge devices, RBL holds 1.58 pF on average between VDD and the level of count 16, the charge of count 16 over its drop at tt (run A). The replica window set this value (results/cim_replica.md, section 7). Before it, RBL had four load pfets and one precharge pfet and read 474 to 483 fF (section 7).

Every RWL edge comes from WINBUF, which cim_replica drives through one inverter of nfet 96/0.30 and pfet 78/0.15 um, the last stage of the two-inverter buffer that the array held before the replica window. The part of the path that belongs to one row is a transmission gate (nfet 6.00/0.30 and pfet 8.00/0.15 um) selected by IN[i], and a row with IN low holds its RWL at VSS through an nfet of 0.42/0.15 um. A row with IN low also passes WINBUF through an equal transmission gate to a copy of the RWL load, the gate of an nfet of the size of M8. WINBUF therefore carries one RWL load for every row at every count. Without the copy, a read of 16 rows took 26% less charge a row than a read of one row at tt in a first version of the array (run D), because the buffer's edges slowed with the load and RWL rose above VDD by a different amount at the end of the window.

Each footer driver is an nfet of 26 instances of 8.00/0.50 um (208 um) and a pull-up pfet of 16/0.15 um. Their gate ACT is driven from STANDBY through three inverters, the last of nfet 32/0.30 and pfet 48/0.15 um. Both footers use the same driver. At ss the kit's nfet_01v8 carries 1.09 nA/um at L = 0.30 um and 1.44 nA/um at 0.50 um with 0.4 V on gate and drain, against 0.43 nA/um at 0.15 um (run D), so the logic nfets are at 0.30 um and the footer nfets at 0.50 um.

## 3 Operation

A write holds D and the row selects from the start of its 60 us period, and WCLK high from 2 us to 27 us of it. WWL falls through the row driver's 0.84/0.15 um nfet, which takes about 30 us at ss, so D and the selects change only at the start of a period. A read starts no sooner than 60 us after the rise of the last write's WCLK, which covers the cell's write settling bound of 50 us. PRE stays high except from 5 us before START to the sample of the read. Section 8 gives a further wait that the benches keep before reading row weights after a write.

The stated wake time of the column is 20 us. A bench that raises STANDBY waits 20 us after its fall before the first window. While STANDBY is high both footers sit at VDD and a write strobe reaches no WWL. The window latch of cim_replica refuses START in standby, so WINBUF stays low. With FTRR at VDD no read stack would draw current even if a window were given.

## 4 Benches

Both decks are typed out by benches/array_decks.tcl from one schedule of writes and reads, and drive cim_array and cim_replica together through their ports. A read lowers PRE, raises START for the replica's latch and samples RBL after the window has ended on its own. The schedule is written for the bench's unit stack (M9 over M8 at the sizes of the sizes file, both gates at VDD) at tt, and every time of it is multiplied by the pace, the larger of one and 1.82 nA over the unit current that the deck measures, 1.03 at tt, 1.82 at ss and 1.00 at ff. A read takes 39 us at tt. PRE falls 2 us after its start, START rises at 7 us and is held 10 us, and RBL is sampled at 32 us. A drop is VDD less RBL at the sample.

The pattern bench writes every weight one, waits 400 us, and reads with every input zero (ref), with each row alone (row_0 to row_15) and with every input one (full). It then writes zeros over the ones and reads with every input zero and every input one, which gives zero_share_counts. Last it writes the four bit planes of the row number and their complements, each in two strokes (the rows of ones, then the rows of zeros). Each pattern is read with the inputs equal to the weights, which must find every one, and with their complement, which must find none, so a cell with the wrong value moves one of the two reads by a whole count whichever way it is wrong. The first pattern is also read with every input zero, as its count-0 reference. Between the full read and the write of zeros the bench reads the front-end counts 0 to 16 of cim_replica, whose figures are given in its report. benches/pattern.tcl then gives the figures of the array in the following table.

| Figure | Definition |
|---|---|
| weight_i | drop of row i alone less the drop of ref, over the mean of the 16 |
| weight_spread | largest weight less smallest |
| zero_share_counts | drop with every input one less drop with every input zero, every weight zero, over the mean single-row drop |
| pattern_errors | pattern reads whose count differs from the sum of the weights of the rows that must read one by more than 0.5 |
| pattern_worst_counts | the largest such difference |
| read_gain | the full read less ref over 16, against the mean single-row drop |

The counts of the pattern reads are taken in units of the full read over 16, the per-count drop of a read with every row active. The capacitance of RBL falls as RBL falls (section 2), so a count lower on RBL drops it further. The full read drops RBL by 3.9% to 5.1% more per count than a row alone (read_gain, run A), and a pattern of eight ones, read from the precharged level, reads up to 0.23 count below eight in units of the full read. This bow of the voltage cancels in conversion, because the converter's ramp discharges the same capacitance. The charge per count falls slightly as RBL falls instead (results/cim_replica.md, section 5).

The standby_wake bench writes the odd rows one and the even rows zero, reads them, raises STANDBY for 200 us, tries a write of the complement of every row and a window with every input one while in standby, lowers STANDBY, waits the stated 20 us and reads the same pattern again. It prints footer_high_mv (the least level of either footer from 20 us after the rise of STANDBY to its fall), wake_ns (from the fall of STANDBY until both footers are within 1 mV of VSS), weights_lost (cells whose QB at the end differs from the weight written), the highest RWL and WWL in standby, and, through benches/standby_wake.tcl, wake_read_error_counts (the first read after wake less the read before standby, in counts of that read).

## 5 Figures at the corners

The figures of both benches at the locked corners (run A) are given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Unit stack (nA) | 1.760 | 1.002 | 3.057 |
| Pace of the schedule | 1.034 | 1.816 | 1.000 |
| RWL high in the full read, at half the supply (us) | 14.97 | 28.20 | 8.04 |
| Drop of one count, rows alone (mV) | 13.78 | 14.82 | 12.81 |
| read_gain | 1.051 | 1.049 | 1.039 |
| weight_spread (counts) | 0.0088 | 0.0091 | 0.0080 |
| pattern_errors | 0 | 0 | 0 |
| pattern_worst_counts | 0.234 | 0.219 | 0.192 |
| zero_share_counts | -0.0008 | -0.0009 | 0.0180 |
| FTRR with 16 rows reading (mV) | 1.54 | 1.35 | 1.55 |
| footer_high_mv | 399.5 | 399.6 | 399.4 |
| wake_ns | 5008 | 10870 | 2635 |
| weights_lost | 0 | 0 | 0 |
| wake_read_error_counts | 0.061 | 0.018 | -0.017 |
| Highest WWL in standby (mV) | 0.5 | 0.3 | 1.4 |
| Highest RWL of row 0 in standby (mV) | 64.3 | 64.0 | 62.5 |
| Highest WINBUF in standby (mV) | 13.1 | 11.4 | 11.9 |

The footer level is read in the middle of the window of row 15 during the full read, after the Y nodes have discharged and while RBL is still above 0.25 V, and it stays below the 2 mV bound at every corner. The first read after wake differs from the read before standby by at most 0.061 count, so the array's held drop needs no discard on the first read after the stated wake time. The column's code of that read also depends on the time since the previous conversion (cim_column report, section 2). In standby the bench gives START with every input one. The latch refuses it, WINBUF stays below 14 mV and RWL below the threshold of M8, and with FTRR at VDD no read stack draws current.

## 6 Mismatch and the RWL edges

Over 40 samples at tt (run B) the figures spread as given in the following table.

| Figure | Least | Mean | Largest |
|---|---|---|---|
| Unit stack of the bench (nA) | 1.494 | 1.742 | 2.136 |
| Drop of one count, rows alone (mV) | 12.26 | 14.06 | 15.39 |
| weight_i, all 640 | 0.768 | 1.000 | 1.237 |
| weight_spread (counts) | 0.142 | 0.286 | 0.382 |
| pattern_errors | 0 | 0 | 0 |
| pattern_worst_counts | 0.119 | 0.236 | 0.361 |
| zero_share_counts | -0.0023 | 0.0001 | 0.0058 |
| read_gain | 1.024 | 1.045 | 1.061 |
| FTRR with 16 rows reading (mV) | 1.48 | 1.54 | 1.59 |
| rwl_skew_ns | 37 | 68 | 136 |
| Rising scatter (ns) | 32 | 66 | 136 |
| Falling scatter (ns) | 24 | 47 | 85 |
| Scatter of the RWL high time (ns) | 32 | 64 | 125 |

No sample read a wrong pattern, and the largest weight spread lies 0.018 count inside the 0.4 count bound. The row weights have a sigma of 7.74% over all 640, so the range of 16 rows is expected near 0.27 count on average (3.5 sigma), and the worst of 40 samples comes close to the bound.

rwl_skew_ns is the larger of the scatters of the rising and the falling RWL edges between the 16 rows, at half the supply, in the full read. Against the window at ff of 8.04 us with the 1.58 pF RBL (run A), its largest value over 40 samples (136 ns) is 1.7% of that window and its mean (68 ns) 0.8%, inside the 2% of the plan (161 ns). The edge scatter in ns is about what it was with the 475 fF RBL (49 to 136 ns in `make array-spread` on 2026-12-24, 5.8% of the 2.33 us window at ff then), since the switches and RWL loads did not change, and the longer window brought it inside the bound. It enters the INL budget of results/cim_replica.md, section 10. The rising edge scatters more than the falling one. While M8 turns on and pulls its node Y to FTRR, RWL stalls near 0.1 V, and the pfet of the transmission gate conducts little until WINBUF is near VDD, so the time at which each row leaves the stall follows the thresholds of its own M8 and switch. The attempts made with the 475 fF RBL are given in the following table (run D, the full read of 16 rows at tt, six samples unless stated).

| WIN buffer | RWL switch, nfet and pfet (um) | Copy of the RWL load | Rising scatter (ns) | Falling scatter (ns) |
|---|---|---|---|---|
| four inverters, last 40/0.30 and 16/0.15 | 4.00/0.30, 2.00/0.15 | no | 85 to 241 (five samples) | 34 to 101 |
| four inverters, last 128/0.30 and 64/0.15 | 12.00/0.30, 6.00/0.15 | no | 41 to 93 (five samples) | 13 to 43 |
| four inverters, last 64/0.30 and 64/0.15 | 6.00/0.30, 8.00/0.15 | no | 38 to 78 | 17 to 53 |
| four inverters, tapered by 2.7, last 64/0.30 and 26/0.15 | 6.00/0.30, 8.00/0.15 | yes | 68 to 128 (five samples) | 33 to 52 |
| two inverters, last 64/0.30 and 26/0.15 | 6.00/0.30, 8.00/0.15 | yes | 84 to 110 in total (the pattern bench) | |
| two inverters, last 96/0.30 and 78/0.15 | 6.00/0.30, 8.00/0.15 | yes | 43 to 57 | 32 to 44 |

The buffers without the copy of the RWL load changed their edges with the count (section 2). The first four-inverter buffer lost a window of 3 us at ss in its third stage, and the tapered one delayed WINBUF by 8.0 us at ss, against 2.2 us for the last buffer of the table. That buffer's last stage is now the inverter behind the window latch's NAND in cim_replica.

## 7 RBL capacitance and node Y

The RBL capacitance of the array at 475 fF, before the replica window, was read in run D by pulling a constant current from RBL after the precharge, with every input zero, between 0.38 and 0.25 V. The results are given in the following table.

| Corner | Pull (nA) | Every weight zero (fF) | Every weight one (fF) | Difference (fF) |
|---|---|---|---|---|
| tt | 1.0 | 477.9 | 479.1 | 1.2 |
| tt | 0.2 | 478.2 | 480.3 | 2.1 |
| ss | 1.0 | 482.3 | 483.1 | 0.8 |
| ss | 0.2 | 481.8 | 482.9 | 1.1 |
| ff | 1.0 | 473.9 | 475.6 | 1.7 |
| ff | 0.2 | 479.0 | 482.5 | 3.5 |

With every weight one, node Y of each row is joined to RBL through M9, but on a falling RBL M9 has its source on RBL and only the difference of RBL from VDD on its gate, so Y follows a slow ramp only in part. The 16 Y nodes add 0.8 to 3.5 fF to RBL, against 18 to 24 fF if they followed fully (1.1 to 1.5 fF each, as the column review assumed). CR-1's weight_offset_counts is the count-0 code with every weight one less that with every weight zero. From the difference at the pull nearest the converter's ramp of 0.21 nA and the ramp from VDD to the comparator threshold of 97.6 mV at tt, it is estimated at 2.1 fF times 0.302 V over 7.13 fC, 0.09 count at tt, and in the same way at 0.05 count at ss and 0.13 count at ff. The schematic has no junction or wiring capacitance on Y, so the extracted column will read more. The pattern bench now measures weight_offset_counts at 1.58 pF with a current ramp in place of the converter, 0.188, 0.109 and 0.260 count at tt, ss and ff (run A, results/cim_replica.md, section 9), about twice the estimate.

## 8 Reads soon after a write

For about 500 us after a write, every read takes more charge than later ones. In a first version of the pattern bench, which read the rows alone 60 us after writing every weight one, the drop fell by 3.5% at ss and 2.0% at tt from the first read to the sixteenth, 450 us later. Reading the rows in the reverse order gave the same drops in the same order of time, so the excess belongs to the time after the write and not to a row. A likely cause, not probed further, is node Y of every row just written one, which charges from RBL through M9 whose gate drive falls as Y rises, so that its current dies away slowly. The pattern bench therefore reads the rows alone 400 us after the write. The spread of the weights at the corners, 0.016 to 0.035 count without the wait, is 0.006 to 0.007 count as built (run A). The column's count-0 reference must be taken at the same time after a write as the counts that it serves (cim_column report, section 2). With the replica window, a read of row 0 about 0.61 ms after the write and one about 1.35 ms after it differ by at most 1.9% at tt, ss and ff (read_drift, run A).

## 9 Faults

The two faults of the array are signoff fault entries, so CI applies each patch to a copy and runs its row at tt, ss and ff. Run E applied each patch to a copy of the project and ran the pattern bench at each corner, with the results in the following table.

| Fault | Patch | Row | tt | ss | ff |
|---|---|---|---|---|---|
| swapped_wwl | the WWL of rows 5 and 6 swapped in the array's netlist | pattern | 8 wrong reads | 8 wrong reads | 8 wrong reads |
| halved_read_buffer_weights | M8 and M9 of row 0 at 0.63/1.00 um | weight_spread | 0.428 (weight_0 0.602) | 0.479 (weight_0 0.555) | 0.368 (weight_0 0.658) |

The halved row reads 0.55 to 0.66 of the mean row, not half, because in this kit a narrower stack carries more than its share of width, most at ff. The row fails at tt by 0.028 count and at ss by 0.079, and holds at ff, so the fault is caught at two of the three corners.

## 10 Crossings

The crossings that the specification allows, ss with low R and C and ff with high R and C, hold every row of both benches with the figures of ss and ff (run C), because the schematic has no wiring for R and C to act on. The skewed sections and the designer's extremes of temperature give the results in the following table.

| Crossing | Unit stack (nA) | Result |
|---|---|---|
| sf | 4.42 | RBL is not precharged before the reads. The pace of the schedule follows the bench's unit stack, an nfet stack that is fast at sf, and stays at 1, while the precharge pfets are slow, so RBL lies up to 208 mV below VDD at the start of a read (precharge_error_mv) and rises during it. No drop is read. In standby_wake no weight is lost, the footers wake in 10.8 us and the first read after wake is 1.46 counts off |
| fs | 0.681 | the cell does not write (results/bitcell9t.md, section 3): no drop is read, and 8 weights are lost in standby_wake |
| ss_cold | 0.052 | at a pace of 34.8 RBL is still not precharged: it lies 486 mV below VDD at the start of a read, and no drop or RWL edge is read |
| ff_hot | 26.5 | the replica window is 0.48 us, but a read with every input zero drops RBL by 3.0 mV, a full read by 4.9 mV and row 0 alone by 5.8 mV, so the drops no longer add, and the 20 nA ramp of the front end never takes RBL to 0.085 V. In standby_wake all 16 weights are lost and the first read after wake is 3.0 counts off |

These stand in signoff/pending (euclase:crossings:array). The likely cause at sf and ss_cold is the precharge pfets, whose current at 0.4 V falls far more than the cell's at ss (results/cim_replica.md, section 2), and at ff_hot leakage at 125 C. Neither was probed.

## 11 Run time

A pattern run holds the front-end counts of cim_replica since this change, and takes about twice as long as before. The times of CI are given in results/ci-time.md.
