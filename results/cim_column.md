# cim_column report

cim_column is the 16-row compute-in-memory column. It contains cim_array (16 rows of bitcell9t between two dummy rows, the write path, the RBL precharge and load, the RWL switches and the footer drivers), cim_replica (the replica window with its WIN buffer), cim_converter (ramp, comparator, ring and counter) and a small conversion control. The cell is hand-written in cells/cim_column.spice, holds only nfet_01v8 and pfet_01v8 of the kit, and has no layout yet.

## 1 Ports

The ports of cim_column are given in the following table.

| Port | Direction | Function |
|---|---|---|
| IN0 to IN15 | input | one-bit inputs, static from before START to the end of the conversion |
| ROW0 to ROW15 | input | row selects of the write, several may be high at once |
| D | input | write data, changed only while WCLK is low |
| WCLK | input | write strobe |
| PRE | input | high precharges RBL and clears the conversion |
| START | input | high starts the window and holds the counter at its preset of 127 |
| STANDBY | input | high raises both footers to VDD and refuses writes and START |
| D0 to D6 | output | code, D0 least significant, valid once DONE is high and the counter's ripple has ended. These are the counter's own nodes, with no output buffer. Each drives one small logic input placed at the column, such as an inverter of nfet 1.0/0.30 um and pfet 1.0/0.15 um. A larger load slows the counter's ripple past the two ring periods after DONE and can make it lose counts. The code figures were taken with these outputs unloaded |
| DONE | output | high from the comparator's trip to the next precharge. It is the output of an inverter of the control (nfet 1.00/0.30 um, pfet 0.42/0.15 um), with no output buffer, and drives one small logic input placed at the column, such as an inverter of nfet 1.0/0.30 um and pfet 1.0/0.15 um. The code figures were taken with DONE unloaded |
| VDD, VSS | supply | 0.4 V and ground |

## 2 Operation

A read starts with PRE low and the inputs static. START opens the window through the replica's latch, and every RWL whose input is one follows WINBUF. The replica ends the window. The conversion control raises CONV once the window has ended and START has fallen, because START holds the counter at its preset and a window at ff (7.9 us) can end before a START of the stated width falls. CONV turns on the ramp and lets the ring run, and the counter counts down from 127 until the comparator trips. DONE then rises. The last ripple of the counter, which can pass through all seven bits, can still run after DONE rises, so the code is read at least two ring periods after DONE. PRE clears the control, stops the ramp and precharges RBL for the next read.

The code of a count is relative to the code of count 0 with the same weights, read with every input zero at the same time after the write, because node Y of every row with weight one follows RBL and adds an offset that depends on the weights and not on the count (weight_offset_counts).

The code also depends on the time since the previous conversion. The first conversion after power-up or standby reads lower than conversions that follow one another, and one after a long idle with PRE high lies between them. The reference must therefore be converted with the same history as the reads that it serves.

The converter's unit stacks return through FTRR with the rows and the replica, so standby turns them off with the footers.

## 3 Column deck

The column deck (benches/linearity.sp, typed out by benches/array_decks.tcl with the pattern and standby_wake decks, and read by benches/linearity.tcl) drives cim_column through its ports in one transient. The reads are given in the following table, in the order in which they run.

| Reads | Weights | Inputs | Converted |
|---|---|---|---|
| ref, row_0 to row_15, full | every weight one, read from 400 us after the write | none, each row alone, all | no, held drop only |
| fe_0 to fe_16 (counts 0 to 16) | every weight one | rows 0 to k - 1 | yes |
| zero_all | every weight zero, just after zeros were written over ones | all | yes |
| offset_zero | every weight zero | none | yes |
| pattern_idle, set_0 to set_7, clear_0 to clear_7 | the four bit planes of the row number and their complements | equal to the weights and to their complement | no, held drop only |

The held drop of every read is taken as CONV starts to rise (10% of the supply), before the ramp turns on, so the pattern figures of the pattern bench (pattern_errors, weight_spread, zero_share_counts) come out of the same reads. Count 0 is taken just before count 1, more than 1 ms after the write, as the counts that it serves. The front-end figures come from the ramp of count 0, which passes the held level of every other count: the time from the rise of CONV to RBL crossing the level of count k, times the current of a bench copy of the ramp held at 0.3 V, is the charge of count k. front_inl_counts is the end-point INL of those charges, and the window and the loop of the replica are read in every count as in the pattern bench. inl_lsb is the larger of the end-point INL of the 17 codes and the miss of zero_all against offset_zero, both in units of the gain. energy_fj is the supply energy from the precharge that ends count 7 to three ring periods after the DONE of count 8.

A conversion takes a time that depends on the count, the corner and the sample, from about 190 us to 1.5 ms. The deck therefore runs on a clock of its own, tau, which a bench integrator advances at one us a us divided by the pace of the pattern deck (the larger of one and 1.82 nA over the current of a bench unit stack), and which stands still from the deck's WAIT strobe until DONE while a conversion runs. Every source is a function of tau. After DONE the schedule waits 30 us of tau, more than two ring periods at every corner, before it reads the code and precharges. The transient stops when tau reaches the end of the schedule. A conversion that never ends holds tau, so the transient runs to a stop of 1600 ring periods at 1.5 times the period that the unit stack predicts, the schedule is not finished, and the post script fails the run. The sources set no breakpoints, so an edge lasts at most one time step (0.5 us).

## 4 Runs

Every figure below comes from runs of 2026-12-25 on the schematic at 0.4 V and 27 C, with gmin at 1e-15 S and one thread for each ngspice run, each with its output in a scratch folder outside the repository. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `taskset -c 0,1,2,3,6,7 signoff sim signoff/column.toml linearity --corner tt,ss,ff --samples 40 -j 6`, with the converter of results/cim_converter.md (counter of clocked inverters, comparator pfet 1.68/0.15 um). It ran the three corners and the 40 samples at tt, which are make column-corners and column-spread, and was stopped in its samples at ss, which the command also asks for and which were not wanted |
| B | run A's command at tt, ss and ff, one run a core, on the column with the earlier counter and comparator, once with and once without device bypass at tt |
| C | run A's command at tt, ss and ff on a copy of the project patched with tests/faults/halved_read_buffer.patch |
| D | `signoff sim signoff/cim_column.toml converter counter --corner tt,ss,ff --samples 0 --at reference=1 -j 1`, and the same without reference=1 (make column-reference, less the column deck) |
| E | ngspice probes of the column with counts 0 and 16, with `rusage`, with and without bypass, without the counter and with the converter's return at VSS (results/ci-time.md, section 3) |
| F | `taskset -c 5 signoff sim signoff/column.toml linearity --corner ff --samples 0 --at largest_step=0.25u -j 1`, the ff corner with the step that the deck now takes there |

## 5 Figures at the corners

The figures of the column deck at each corner are given in the following table, at tt and ss from run A with a largest step of 0.5 us, and at ff from run F with 0.25 us. The gain from the charge per count over the ramp current times the ring period, a second reading that uses no code, is given beside the gain from the codes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes of counts 0 to 16 | 51 55 59 63 66 70 74 78 82 85 89 93 96 100 104 108 112 | 50 54 58 62 65 69 73 77 81 85 88 92 96 99 103 107 110 | 52 56 60 64 68 72 76 80 84 87 91 95 99 102 106 110 113 |
| inl_lsb | 0.197 | 0.333 | 0.393 |
| dnl_lsb | 0.213 | 0.200 | 0.213 |
| min_step (codes) | 3 | 3 | 3 |
| usable_counts | 16 | 16 | 16 |
| gain_codes (codes per count) | 3.8125 | 3.7500 | 3.8125 |
| charge_fc / (ramp current x ring period) | 3.838 | 3.819 | 3.829 |
| pedestal_codes | 15 | 17 | 14 |
| zero_all_lsb | 0 | 0.267 | 0 |
| weight_offset_counts | 0 | 0 | -0.262 |
| front_inl_counts | 0.190 | 0.231 | 0.186 |
| charge_fc | 23.37 | 25.11 | 21.37 |
| Ring period (us) | 9.69 | 18.49 | 5.08 |
| Window and loop (us) | 14.90, 1.39 | 28.27, 2.54 | 7.88, 0.79 |
| Conversion of count 0 (us) | 719 | 1404 | 363 |
| pattern_errors, weight_spread (count) | 0, 0.004 | 0, 0.008 | 0, 0.003 |
| energy_fj at count 8 | 1785 | 1758 | 2353 |

Every row of the column holds at the corners, with each count converted shortly after another read, as in the column deck: the INL is at most 0.39 LSB, every count raises the code by at least three codes, the gain lies between 2.5 and 5 and the pedestal is at least 14 codes. The two readings of the gain agree within 1.8%, about one code in 16 counts. The energy of an operation at count 8 is mostly the static current of the ring's mirrors, the comparator and the replica's detector over the conversion, and the precharge of RBL from near VSS, since the ramp runs on until the precharge.

With a largest step of 0.5 us at ff (run A), a tenth of the ring period and a sixteenth of the 7.9 us window, the held drops of the counts scattered by about 20% from count to count (10.5 mV for count 8 against a mean of 13.2 mV), and the codes followed them: inl_lsb 0.600, dnl_lsb 0.467, min_step 2, front_inl_counts 0.488 and weight_spread 0.043 count, against 0.166 and 0.010 on the pattern bench at ff. With 0.25 us (run F) the drops are regular and every figure is that of the table. The deck therefore halves its largest step when the bench's unit stack carries more than 2.5 nA, which happens at ff (3.06 nA) and in no tt sample (at most 2.08 nA in run A). The corner and sample runs at tt and ss are those of the committed deck.

## 6 Spread over 40 samples

Run A converts counts 0 to 16 in 40 samples at tt. The spread of the figures is given in the following table.

| Figure | Least | Largest | Mean |
|---|---|---|---|
| inl_lsb | 0.212 (sample 16) | 0.615 (sample 14) | 0.355 |
| dnl_lsb | 0.111 | 0.475 (sample 12) | 0.264 |
| min_step (codes) | 2 (sample 10) | 4 | 2.95 |
| usable_counts | 16 | 16 | 16 |
| gain_codes | 2.875 (sample 28) | 4.500 (sample 3) | 3.767 |
| pedestal_codes | 9 (sample 40) | 26 (sample 9) | 15.5 |
| zero_all_lsb | 0 | 0.291 | 0.007 |
| weight_offset_counts | -0.348 | 0 | -0.165 |
| front_inl_counts | 0.150 | 0.534 (sample 21) | 0.324 |
| charge_ratio | 0.896 | 1.089 | 1.012 |
| loop_share | 0.086 | 0.106 | 0.093 |
| pattern_errors | 0 | 0 | 0 |
| weight_spread (count) | 0.117 | 0.390 (sample 12) | 0.247 |
| Ring period (us) | 8.44 | 12.84 | 9.91 |
| energy_fj | 1673 | 2015 | 1827 |

The binding rows inl_mc and monotonic_mc hold in every sample on the schematic, with the largest INL at 0.615 LSB and the least step at two codes. The gain rows hold with 0.375 code a count to spare, the pedestal with 7 codes, and dnl with 0.025 LSB. No code of the 760 conversions of the 40 samples is out of order, and every step between neighbouring counts lies between 2 and 5 codes, so the short pulse that the ring can send when RUN falls inside an edge (results/cim_converter.md, section 10) did not leave a counter bit half-toggled in any sample. The largest front_inl_counts is 0.534 count here against 0.728 on the pattern bench over the same 40 samples: this deck reads each level as CONV rises and measures the charge with the converter's own ramp, which the pattern bench replaces by an ideal current, so the two figures are not the same measurement, and the pattern bench keeps front_inl_mc in CI. The 40 samples ran 731 to 1382 s each, six at once.

## 7 Integration settings

The column deck runs with ngspice's default trapezoidal integration and a largest step of 0.5 us, a nineteenth of the ring period at tt and a tenth at ff. The counter bench runs with the same integration and step and reads every code right at tt, ss and ff. The benches that convert were run against a reference with gear integration, chgtol at 1e-18 C and a tenth of their step (run D). The results are given in the following table.

| Bench | Corner | Codes, default | Codes, reference | Ring period, default and reference (ns) |
|---|---|---|---|---|
| converter (counts 16, 8, 0) | tt | 111, 81, 51 | 111, 81, 51 | 9653, 9601 |
| converter | ss | 104, 77, 49 | 104, 77, 49 | 18502, 18406 |
| converter | ff | 120, 87, 55 | 120, 87, 54 | 5060, 5030 |
| counter (129 reads) | tt, ss, ff | 0 wrong | 0 wrong | |

The default integration runs the ring 0.5 to 0.6% slow at every corner, and at ff that moves count 0, the longest conversion, by one code. A miss of one code at count 0 and none at count 16 moves the gain by 1/16 code a count. The column deck's reference at tt, with the earlier counter, did not finish within signoff's 30 minutes, and the reference runs of the column deck were not run to their end in this change. Both misses stand in signoff/pending (euclase:bench:integration_reference).

## 8 Fault halved_read_buffer

halved_read_buffer halves both widths of the read stack of row 0 (0.63/1.00 um) and must fail the row inl. The row reads the column deck, which runs outside CI, so signoff's faults check cannot run it, and run C applied the patch to a copy of the project and ran the column deck at each corner. The results are given in the following table.

| Corner | Weight of row 0 | Codes of counts 0 to 16 | inl_lsb | dnl_lsb | min_step |
|---|---|---|---|---|---|
| tt | 0.607 | 51 53 57 61 65 69 73 76 80 84 88 91 95 99 103 107 110 | 0.458 | 0.458 | 2 |
| ss | 0.558 | 50 52 56 60 64 68 71 75 79 83 87 90 94 98 101 105 109 | 0.458 | 0.458 | 2 |
| ff | 0.671 | 53 56 60 64 68 71 75 79 83 87 91 94 99 103 105 108 113 | 0.333 | 0.467 | 2 |

The fault survives at every corner. Counts are taken from row 0 up, so the weak row is the first step of the sweep, and one weak row moves the end-point line by at most its own deficit of 0.33 to 0.44 count, as the plan expects. At ff the INL of the patched column, 0.333 LSB, lies below that of the clean column, 0.600 LSB, which shows that the scatter of the held drops at ff (section 5) is not tied to the rows. halved_read_buffer_weights, which applies the same patch, catches it in CI on the row weight_spread of the pattern bench. The design is not made weaker to catch it, and the entry stands in signoff/pending with these figures.

## 9 INL budget against the runs

The INL budget of the replica window (results/cim_replica.md, section 10) added its worst terms to 0.983, 0.970 and 1.000 count at tt, ss and ff, with the worst front end of 40 samples of the pattern bench (0.714 count) and quantisation at one code a count. The column deck reads 0.197, 0.333 and 0.393 LSB at the corners and at most 0.615 LSB over 40 samples at tt, so the sum of worst terms was an upper bound by about 0.4 LSB at tt. The worst front end of this deck's 40 samples is 0.534 count, and quantisation and the front end do not take their worst on the same count of one sample. The extracted column adds junction and wiring capacitance on node Y and RBL, which the schematic lacks, and is not built yet.

## 10 Open points

The column deck takes 12 to 23 minutes a run at tt on one core, 20 times the 56 s of the plan, so it runs outside CI, and the binding rows inl, inl_mc, monotonic and monotonic_mc, met here, stay in signoff/pending (results/ci-time.md, section 3). At ff the deck takes a largest step of 0.25 us, and its reference runs with gear integration were not run to their end (section 7). The column has no layout, so no figure here is of an extracted column.
