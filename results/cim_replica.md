# cim_replica report

cim_replica times the evaluation window of the column, so that the charge that the array takes from RBL for each count follows the read current of the cell. Four copies of the cell's read stack discharge a replica bitline RRBL through the same switches as the rows, a detector senses when RRBL has fallen by a set amount, and a window latch that START sets ends the window at that point. The cell also holds the WIN buffer that drives every RWL switch of the column. The netlist cells/cim_replica.spice is typed out by cells/cim_replica.tcl, which takes the switch and the read-stack size from the generator of cim_array and the sizes file, and holds only nfet_01v8 and pfet_01v8 of the kit. It has no layout yet.

Every figure below comes from runs on the schematic at 0.4 V and 27 C (the crossings of run C excepted), with gmin at 1e-15 S, runs A, D and G of 2026-12-24 and runs B, C, E and F of 2026-12-25. The bitcell of these runs is the one sized on the fitted grid (pull-downs 0.84/0.22 um, write devices 3.00/1.00 um). The cell was re-sized on the kit's grid on 2026-12-25, and the figures of its signoff run are in the README and in signoff/pending. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `make array-corners`, first part: `signoff sim signoff/cim_column.toml pattern standby_wake --corner tt,ss,ff --samples 0` |
| B | `make array-spread`: `signoff sim signoff/cim_column.toml pattern --corner tt --samples 40` |
| C | `make array-corners`, second part: `signoff sim signoff/crossings.toml pattern standby_wake --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot --samples 0` |
| D | `make replica-steps`: the pattern bench at tt, ss and ff with its largest step at 0.25 us instead of 0.5 us |
| E | the faults short_replica, halved_read_buffer_weights and swapped_wwl, each patch applied to a copy of the project and the pattern bench run with `signoff sim` |
| F | `make inl-draw`: benches/inl_draw.tcl at the sigma of the row weights of run B, 7.74%, with 2000 seeds, without and with the steps of run D at tt, and the same at 7.53%, the sigma with which the bound of front_inl_mc was chosen |
| G | ngspice probes of single devices, of the detector, of the window latch and of the loop, in scratch folders outside the repository, with the kit's sky130.lib.spice (sections 2 and 3) |

## 1 Ports

The ports of cim_replica are given in the following table.

| Port | Direction | Function |
|---|---|---|
| START | input | high sets the window latch; refused while PRE or STANDBY is high |
| PRE | input | high precharges RRBL and resets the latch |
| STANDBY | input | high precharges RRBL, turns the detector's load off and resets the latch |
| WINBUF | output | the WIN buffer's output, to every RWL switch of cim_array and to the four of the replica |
| FTRR | inout | read footer of the column, the return of the replica stacks |
| VDD, VSS | supply | 0.4 V and ground |

cim_array has lost its own WIN buffer and WIN port with this change, and WINBUF is now its input.

## 2 Circuit

The replica bitline RRBL is precharged by a pfet of 96/0.18 um, the size that RBL had for a third of its capacitance, and carries two pfets in accumulation (4.00/4.00 and 1.80/1.80 um). Four copies of the read stack (M9 over M8, nfet 1.26/1.00 um each, from the sizes file) hang on it, with M9 on at VDD as in a cell that holds a one. Each M8 gate is a replica RWL driven from WINBUF through its own copy of the rows' switch with IN at VDD, spare path included, and each stack returns through FTRR, so the footer drop lowers the replica current with the cells'. Each stack has its own node Y.

The detector compares the current of 16 read stacks whose M9 gates sit on RRBL with the current of one read stack whose gates are at VDD, mirrored by a pair of pfets of 32/0.15 um onto the sense node DN. While RRBL is high the 16 stacks hold DN low. When their current falls below one stack's, DN rises. Both sides are copies of the read stack, so the level at which DN rises is set by a ratio of like devices and moves little with the corner. The mirror is wide because at ss a pfet of 4/0.15 um could not carry one stack's current with its gate at VSS, which starved the mirror and moved the trip by 25 mV (run G). The load stack's M8 gate is the precharge signal PREB, so the detector draws no current during the precharge or in standby.

Five inverters take DN to DET. The first is small (nfet 3.00/0.30, pfet 0.42/0.15 um), so that DN carries little capacitance and its threshold sits low. The others are sized for the one after them, the last of nfet 28/0.30 and pfet 16/0.15 um, because DET drives two pfets of 64/0.15 um.

The window latch is a pair of NOR gates, SET and SETB, which START sets and PRER, the complement of PRE nor STANDBY, resets. The reset wins over START, so a START during the precharge or in standby is refused. SET reaches ARM through two inverters. WINB is the NAND of DET and ARM, and WINBUF is its complement through one inverter of nfet 96/0.30 and pfet 78/0.15 um, the last stage of the array's former buffer. The window ends when DET falls, through the wide pfets of the NAND, and it stays ended until the next precharge, because RRBL stays low until then.

At 0.4 V the kit's pfet is far slower at ss, compared with the cell, than at tt. A pfet of 1/0.15 um with 0.4 V on gate and drain carried 10.5 nA at tt, 0.63 nA at ss and 69.6 nA at ff, against 1.82, 0.85 and 3.90 nA for the read stack (run G). The path from the detector's output to the fall of RWL therefore has one rising edge through a pfet (WINB), made wide, and three falling edges through nfets at L = 0.30 um (DET, WINBUF and RWL). A first latch of NOR gates with the array's two-stage buffer behind it had two rising pfet edges in that path and took 3.4 us at tt (run G).

## 3 Operation

The precharge must end, and PRER fall, before START rises. PRER falls about 7 us after PRE at ss. START must then stay high until the latch has set, about 10 us at ss, and the window ends on its own whether START is still high or not. The pattern bench lowers PRE 5 us before START and holds START for 10 us, both multiplied by its pace (section 4). The window opens at the rise of WINBUF, and every row with IN high and every replica stack begin to discharge their bitlines together. The window at RWL is the time from that rise until the detector trips, plus the loop from the detector's output through the latch and the WIN buffer to the fall of RWL. Both parts are common to every row.

In standby, START is refused. In the standby_wake bench a START of 10 us with every input one, given 20 us after STANDBY rose, left WINBUF below 13.2 mV and the RWL of row 0 below 65 mV at tt, ss and ff (run A). This closes the former pending row euclase:cells:standby_start.

## 4 Bench

The pattern bench (benches/pattern.sp, typed out by benches/array_decks.tcl) now drives cim_array and cim_replica together through their ports, and START replaces the bench's WIN. The schedule is written for the bench's unit stack at tt, which carries 1.82 nA, and every time of it is multiplied by the pace, the larger of one and 1.82 nA over the unit current that the deck measures at its operating point. The pace is 1.03 at tt, 1.82 at ss and 1.00 at ff. At ss the pfets of the precharge and the latch are slower than the cell by much more than at tt, which the times of the schedule allow for. A read takes 39 us at tt: PRE falls 2 us after its start, START rises at 7 us and is held 10 us, and RBL is sampled at 32 us.

After the rows alone and the full read, the bench reads counts 0 to 16 in order with every weight one, count k with the inputs of rows 0 to k - 1, all of them more than 1 ms after the write. After count 0 a bench current of 20 nA sinks charge from RBL for 30 us, and the deck records the time from the middle of that current's rising edge until RBL falls to the level that each count held. The charge Q(k) above the level of count k is that time times 20 nA, so the voltage dependence of the RBL capacitance drops out as it does in conversion. The figures of the front end, printed by benches/pattern.tcl, are given in the following table.

| Figure | Definition |
|---|---|
| charge_fc | Q(16) / 16 |
| charge_ratio | charge_fc over count_charge, the stated charge per count of 22.9 fC, its value at tt in run A |
| front_inl_counts | largest over k of abs(Q(k) - k Q(16) / 16) / (Q(16) / 16), the end-point INL in counts |
| loop_share | largest over the 17 counts of the loop over the window |
| loop_ns, window_ns | loop and window of the count that gives loop_share. The window is the time that the first replica RWL is above half the supply, and the loop runs from the fall of DET through half the supply to the fall of that RWL |
| loop_other_ns | the same loop taken from DET at 0.3 V to RWL at 0.1 V, a second measurement from the same traces |
| weight_offset_counts | the charge from the held level to 0.085 V with every weight one, less that with every weight zero, in counts |
| read_drift | row 0 alone, sampled about 0.61 ms after the write, over count 1, sampled about 1.35 ms after it, less one |

The deck also prints replica_share, the time of count 16 from the rise of RWL to the rise of DN through half the supply, over the window.

## 5 Figures at the corners

The figures at the locked corners (run A) are given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Unit stack of the bench (nA) | 1.760 | 1.002 | 3.057 |
| Window of count 16 (us) | 14.90 | 28.20 | 8.04 |
| Loop of count 16 (ns) | 1332 | 2520 | 768 |
| loop_share | 0.091 | 0.090 | 0.097 |
| replica_share | 0.541 | 0.548 | 0.521 |
| charge_fc | 22.89 | 24.70 | 21.11 |
| charge_ratio | 1.000 | 1.079 | 0.922 |
| front_inl_counts | 0.190 | 0.153 | 0.166 |
| RBL at count 16 (V) | 0.174 | 0.155 | 0.191 |
| weight_offset_counts | 0.188 | 0.109 | 0.260 |
| read_drift | -0.019 | 0.007 | -0.006 |
| FTRR with 16 rows reading (mV) | 1.54 | 1.35 | 1.55 |

Against a threefold spread of the unit stack between ss and ff, the charge per count moves by +7.9% at ss and -7.8% at ff from tt, inside the 15% of the row front_charge. The window grows by 0.7% (tt) to 1.6% (ss) from count 0 to count 16, because the replica stacks see the footer drop of the active rows, as the plan intends. The steps of the charge fall from about 1.03 count at the bottom to 0.95 to 0.96 at the top, the read current's fall as RBL falls. That bow gives most of front_inl_counts.

loop_other_ns is longer than loop_ns by 513 ns at tt, 646 ns at ss and 359 ns at ff in run A, which is the time DET takes from 0.3 V to half the supply plus the time RWL takes from half the supply to 0.1 V. The test that expected the two within 300 ns stands as a listed miss (doc/design_review.rst, section 2).

## 6 Mismatch

Over 40 samples at tt (run B) the figures of the replica window spread as given in the following table. Window and loop are those of the count that gives loop_share in each sample.

| Figure | Least | Mean | Largest |
|---|---|---|---|
| Unit stack of the bench (nA) | 1.494 | 1.742 | 2.136 |
| window_ns | 13749 | 15036 | 16150 |
| loop_ns | 1286 | 1361 | 1416 |
| loop_share | 0.081 | 0.091 | 0.103 |
| replica_share | 0.519 | 0.539 | 0.559 |
| charge_fc | 20.36 | 23.25 | 25.56 |
| charge_ratio | 0.889 | 1.015 | 1.116 |
| front_inl_counts | 0.125 | 0.294 | 0.714 |
| weight_offset_counts | 0.169 | 0.186 | 0.214 |
| read_drift | -0.027 | -0.013 | -0.002 |
| FTRR with 16 rows reading (mV) | 1.48 | 1.54 | 1.59 |
| rwl_skew_ns | 37 | 68 | 136 |

The charge per count has a sigma of 4.8% of its mean over the samples, against 7.3% for the bench's unit stack, since the four replica stacks and the 17 stacks of the detector each carry mismatch of their own and the charge follows their mean. A sample moves the charge per count as a gain, so the row front_charge holds the corners only. Between ss and ff the charge per count moves by 15.7% of its value at tt while the unit stack moves threefold (section 5). The converter's least gain over its own 40 samples is 2.875 codes per count (results/cim_converter.md, section 7). A column sample that drew that converter and the least charge ratio of run B, 0.889, would read about 2.56 codes per count, inside the 2.5 to 5 of the row converter_gain with little room. The column's own 40-sample run will hold both draws in one sample.

front_inl_counts passes its bound of 0.65 count in 39 of the 40 samples and reads 0.714 count in sample 25, so the row front_inl_mc is missed. The 16 row weights of that sample (0.84 to 1.22 of their mean) lie, summed over rows 0 to 8, 0.585 count above the end-point line, and the bow of the read current adds about 0.17 count at count 9 (the steps of run D). The row weights of run B have a sigma of 7.74% over all 640, against the 7.53% with which the bound was chosen. The mismatch draw of run F at 7.74% with the bow of run D passes 0.65 count in 89.4% of seeds and 0.8 count in 99.7%, and its mean worst of 40 samples is 0.561 count, so the worst of run B lies in the upper tail of the draw and not outside it. The miss stands in signoff/pending with its figure (section 10 gives the INL budget that it enters).

The loop share stays within 0.081 to 0.103 and the replica share within 0.519 to 0.559, so the replica sets about half the window in every sample and the loop under a tenth of it.

## 7 RBL capacitance

The RBL capacitance sets the window for a given drop per count, and the loop from the detector's output to the fall of RWL does not depend on it, because the loop drives the switches and RWL loads, not RBL. It was chosen from the three figures in the following table. The loop and the edge scatter are measured (runs A and B). The windows at 475 fF and 950 fF are those of run A scaled by the capacitance at the same drop per count, not simulated, and the energy is the charge of count 16 times VDD, which is C_RBL x VDD x the full-scale swing of about 0.23 V. It is 16 x 22.89 fC x 0.4 V at tt in run A and is scaled by the capacitance for the two smaller values.

| Figure | 475 fF | 950 fF | 1.58 pF (as built) |
|---|---|---|---|
| Window at tt, ss and ff (us) | 4.47, 8.47, 2.41 (scaled) | 8.95, 16.93, 4.83 (scaled) | 14.90, 28.20, 8.04 (run A) |
| Loop share at tt, ss and ff | 0.298, 0.298, 0.318 | 0.149, 0.149, 0.159 | 0.091, 0.090, 0.097 (run A) |
| Largest RWL edge scatter of run B (136 ns) over the window at ff | 5.6% | 2.8% | 1.7% |
| Energy per operation at tt, count 16 (fJ) | 44.0 (scaled) | 88.0 (scaled) | 146.5 |

At 475 fF the loop takes about a third of the window at every corner, so the charge per count would hang on logic delay that does not follow the cell, and the edge scatter takes 5.6% of the window at ff. At about 950 fF both shares would halve. At 1.58 pF the loop is under a tenth of the window at every corner and the scatter 1.7% of the window at ff, inside the 2% of the plan, for an energy of 146.5 fJ an operation at tt. The capacitance was set by whole pfets of 4/4 um (14 of them), and the ramp of cim_converter became three strings of eight unit stacks, so that the gain moved by about 5% (3.75 codes per count at tt, results/cim_converter.md). The charge per count that the replica sets, 22.9 fC at tt, takes RBL to 0.174 V at count 16 at tt and to 0.155 V at ss, above the 0.15 V at which a read stack leaves saturation.

## 8 Time step in the windows

The charge per count compares separate runs and becomes absolute codes, so it must be converged in time. Run D halved the largest step of the pattern bench from 0.5 us to 0.25 us. The results are given in the following table.

| Figure | tt, 0.5 us | tt, 0.25 us | ss, 0.5 us | ss, 0.25 us | ff, 0.5 us | ff, 0.25 us |
|---|---|---|---|---|---|---|
| charge_fc | 22.892 | 22.800 | 24.698 | 24.640 | 21.109 | 20.915 |
| Move of charge_fc | | -0.40% | | -0.24% | | -0.92% |
| front_inl_counts | 0.190 | 0.170 | 0.153 | 0.156 | 0.166 | 0.168 |
| window_ns | 14787 | 14661 | 27999 | 28073 | 7879 | 7934 |
| weight_offset_counts | 0.188 | 0.200 | 0.109 | 0.116 | 0.260 | 0.284 |

The move is under 0.5% at tt and ss and 0.92% at ff, where the window is shortest, so the plan's bound is not met at ff with a step of 0.5 us. Three ways to a finer step in the windows were tried. A largest step of 0.25 us over the whole deck made a run at tt take 99 s instead of 76 s (runs D and A, three runs at once). A voltage source whose corners put a time point every 0.25 us inside the 17 front-end windows gave the same charge per count as the step of 0.25 us to 0.01% at tt and ss, but the breakpoints made a run at tt take 160 s. An ngspice probe of an earlier sizing of the replica with the truncation-error tolerance trtol at 1 instead of 7 moved the charge per count at ff by -0.7% from the step of 0.5 us and left it 0.5% from the step of 0.25 us (run G). The CI budget holds none of the first two, so the bench keeps 0.5 us and the miss stands in signoff/pending (euclase:bench:window_step). At 0.5 us the windows of successive counts also scatter by up to about 0.5% from the step's placement, which moves front_inl_counts at tt by 0.02 count against the step of 0.25 us.

## 9 Weight offset and the reference procedure

Node Y of every row with weight one is joined to RBL through M9 whenever its RWL is low, so it holds charge above the comparator's threshold that a count 0 with every weight zero does not. The pattern bench reads count 0 with every weight one, sampled about 0.49 ms after writing them, and count 0 with every weight zero, at the same time after writing zeros over them. After each, the 20 nA ramp pulls RBL down to 0.085 V, the comparator's threshold at tt. The difference of the two ramp times, times 20 nA, over the charge per count is weight_offset_counts: 0.188, 0.109 and 0.260 count at tt, ss and ff (run A). The held levels of the two reads differ by less than 0.02 mV, so the offset appears only in conversion, as the column review expected.

The column's code of a count is therefore taken relative to a count-0 reference with the same weights: after each write, the column reads count 0 with every input zero, and every later code is that code less the reference. The reference is taken at the same time after the write as the counts that it serves, or more than 1 ms after the write, where the front end reads its counts, and with the same time since the previous conversion (cim_column report, section 2). The read with every input zero takes no read current, and read_drift between a read about 0.61 ms after the write and one about 1.35 ms after it stays within 1.9% (section 5). The column deck takes its reference in this way, as count 0 just before count 1 (cim_column report, section 3).

## 10 INL budget

The end-point INL of the column must stay within 1 LSB (one count) in the worst of 40 samples at every corner. The column and its linearity bench are not built yet, so the budget below adds the terms that the runs of this report and of results/cim_converter.md measure. A term measured inside another is not counted twice. The terms are given in the following table, in counts.

| Term | tt | ss | ff | Source |
|---|---|---|---|---|
| Front end without mismatch: bow of the read current, footer drop, node Y and placement of the time steps | 0.190 | 0.153 | 0.166 | front_inl_counts at the corners, run A |
| Front end, worst of 40 samples: the above with cell mismatch, RWL edge scatter and read drift | 0.714 | 0.677 (estimated) | 0.690 (estimated) | run B at tt; at ss and ff the tt figure moved by the change of the term above |
| RWL edge scatter beyond the tt window | inside run B | inside run B | 0.063 (bound) | 8 x 136 ns over the window at ff (8.04 us) less the same over the window at tt (15.04 us) |
| Quantisation and converter INL, larger of the two | 0.267 | 0.291 | 0.246 | 1/gain_codes of run A of the converter, against converter_inl_lsb of 0.200, 0.164 and 0.154 over all 17 counts |
| Comparator delay over the counts | 0.0021 | 0.0023 | 0.0005 | delay_spread_counts of the converter |
| Detector and replica mismatch | 0 | 0 | 0 | the window is common to every row and every count of a sample, so it moves the gain, not the INL |
| weight_offset_counts | 0 | 0 | 0 | constant over the counts of one weight pattern, removed by the count-0 reference (section 9) |
| Sum | 0.983 | 0.970 | 1.000 | |

The footer drop (at most 1.59 mV over the samples of run B, against the 2 mV of the plan), the voltage dependence of the RBL capacitance and the read drift after the write are inside the front-end figures, because the pattern bench reads its counts in order more than 1 ms after the write, as the column must (section 9). The scatter of the RWL edges adds to the INL at most 8 times its share of the window, when the early rows and the late rows fall on the two halves of the counts. Run B holds it at tt. At ff the same scatter in ns, which was measured at tt only, is a larger share of the shorter window, and the difference is added as a bound.

The worst terms add to 0.97 to 1.00 count, with no room. Two things make the sum an upper bound. The quantisation error of a code and the front-end error of a count are drawn independently, so the worst of each seldom falls on one count of one sample, and the front-end worst of run B lies in the upper tail of the mismatch draw (section 6). Two things can make it worse. A converter sample with the least gain of its 40-sample run, 2.875 codes per count, quantises at 0.348 count instead of 0.267, and the extracted column adds junction and wiring capacitance on node Y and RBL, which the schematic lacks. The row inl_mc is therefore expected to fail in some seeds, as front_inl_mc fails in run B. The draw of run F gives the share of seeds whose worst front end leaves room for the quantisation at tt (0.73 count): more than the 89.4% that pass 0.65 count and less than the 99.7% that pass 0.8 count. The levers are the cell's read-current sigma (7.74% in run B), which the engine sets with the read stack, and the bow of 0.19 count, which a smaller swing on RBL would reduce at the cost of a longer window and a larger ramp. Neither was tried in this change.

## 11 Crossings

The crossings of signoff/crossings.toml were run with `signoff sim` (run C). The crossings that the specification allows, ss with low R and C and ff with high R and C, give the figures of ss and ff, because the schematic has no wiring for R and C to act on. At the designer's crossings no front-end figure is read. At sf the bench's pace follows its unit stack, an nfet stack that is fast at sf, while the precharge pfets are slow, so RBL is not precharged before the reads (precharge_error_mv 208 mV). At fs the cell does not write. At ss_cold the unit stack carries 0.052 nA and RBL is not precharged at all (precharge_error_mv 486 mV). At ff_hot the replica window is 0.48 us, but the comparator's level of 0.085 V is never reached by the 20 nA bench ramp, so the front-end measures find nothing. The replica does not mend any of these, and they stand with the array's crossings in signoff/pending (euclase:crossings:array, results/cim_array.md, section 10).

## 12 Faults

short_replica removes one of the four replica stacks. It is a signoff fault entry that must fail the row front_charge. Run E applied the patch to a copy of the project and ran the pattern bench at tt, ss and ff. The results are given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| window_ns, as built (run A) | 14787 | 27999 | 7879 |
| window_ns, short_replica | 16460 | 30952 | 8701 |
| charge_ratio, as built (run A) | 1.000 | 1.079 | 0.922 |
| charge_ratio, short_replica | 1.117 | 1.188 | 1.019 |

The replica current falls by a quarter, but the window and the charge per count grow by only 10 to 12%. Why they grow by less than the third of a slower RRBL alone was not probed. The row fails at ss, where the charge per count already lies 7.9% above tt, and holds at tt (a corner that the row does not judge) and at ff, so the fault is caught at one of the two corners that the row judges. A missing replica stack at ff would pass the row. The two faults of the array are given in results/cim_array.md, section 9.

## 13 Run time

A pattern run now holds the front-end counts, 17 windows and 17 ramps after the reads of the array, and takes about twice as long as before the replica window. The times of CI are given in results/ci-time.md.
