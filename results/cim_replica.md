# cim_replica report

cim_replica times the evaluation window of the column, so that the charge that the array takes from RBL for each count follows the read current of the cell. Four copies of the cell's read stack discharge a replica bitline RRBL through the same switches as the rows, a detector senses when RRBL has fallen by a set amount, and a window latch that START sets ends the window at that point. The cell also holds the WIN buffer that drives every RWL switch of the column. The netlist cells/cim_replica.spice is typed out by cells/cim_replica.tcl, which takes the switch and the read-stack size from the generator of cim_array and the sizes file, and holds only nfet_01v8 and pfet_01v8 of the kit. It has no layout yet.

Every figure below comes from runs of 2026-12-24 on the schematic at 0.4 V and 27 C, with gmin at 1e-15 S. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `make array-corners`, first part: `signoff sim signoff/cim_column.toml pattern standby_wake --corner tt,ss,ff --samples 0` |
| B | `make array-spread`: `signoff sim signoff/cim_column.toml pattern --corner tt --samples 40` |
| C | `make array-corners`, second part: `signoff sim signoff/crossings.toml pattern standby_wake --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot --samples 0` |
| D | `make replica-steps`: the pattern bench at tt, ss and ff with its largest step at 0.25 us instead of 0.5 us |
| E | the faults short_replica, halved_read_buffer_weights and swapped_wwl, each patch applied to a copy of the project and the pattern bench run with `signoff sim` |
| F | `make inl-draw`: benches/inl_draw.tcl at a cell sigma of 7.53%, 2000 seeds, without and with the steps of run D at tt |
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

SPREAD_SECTION

## 7 RBL capacitance

The RBL capacitance sets the window for a given drop per count, and the loop from the detector's output to the fall of RWL does not depend on it, because the loop drives the switches and RWL loads, not RBL. It was chosen from the three figures in the following table. The loop and the edge scatter are measured (runs A and B). The windows at 475 fF and 950 fF are those of run A scaled by the capacitance at the same drop per count, not simulated, and the energy is C_RBL x VDD x the full-scale swing at count 16, about 0.23 V.

CHOICE_TABLE

At 475 fF the loop takes about a third of the window at every corner, so the charge per count would hang on logic delay that does not follow the cell, and the edge scatter takes SKEW475 of the window at ff. At about 950 fF both shares would halve. At 1.58 pF the loop is under a tenth of the window at every corner and the scatter under SKEW158 of the window at ff, for an energy of 146 fJ an operation at tt. The capacitance was set by whole pfets of 4/4 um (14 of them), and the ramp of cim_converter became three strings of eight unit stacks, so that the gain moved by about 5% (3.75 codes per count at tt, results/cim_converter.md). The charge per count that the replica sets, 22.9 fC at tt, takes RBL to 0.174 V at count 16 at tt and to 0.155 V at ss, above the 0.15 V at which a read stack leaves saturation.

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

The column's code of a count is therefore taken relative to a count-0 reference with the same weights: after each write, the column reads count 0 with every input zero, and every later code is that code less the reference. The reference is taken at the same time after the write as the counts that it serves, or more than 1 ms after the write, where the front end reads its counts. The read with every input zero takes no read current, and read_drift between a read about 0.61 ms after the write and one about 1.35 ms after it stays within 1.9% (section 5). The linearity bench of the column must take its reference in this way (pending row euclase:bench:read_after_write).
