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
| D0 to D6 | output | code, D0 least significant, valid once DONE is high and the counter's ripple has ended |
| DONE | output | high from the comparator's trip to the next precharge |
| VDD, VSS | supply | 0.4 V and ground |

## 2 Operation

A read starts with PRE low and the inputs static. START opens the window through the replica's latch, and every RWL whose input is one follows WINBUF. The replica ends the window. The conversion control raises CONV once the window has ended and START has fallen, because START holds the counter at its preset and a window at ff (7.9 us) can end before a START of the stated width falls. CONV turns on the ramp and lets the ring run, and the counter counts down from 127 until the comparator trips. DONE then rises. The last ripple of the counter can still run for up to 7.9 us at tt and 19.9 us at ss after DONE rises, so the code is read at least two ring periods after DONE. PRE clears the control, stops the ramp and precharges RBL for the next read.

The code of a count is relative to the code of count 0 with the same weights, read with every input zero at the same time after the write, because node Y of every row with weight one follows RBL and adds an offset that depends on the weights and not on the count (weight_offset_counts).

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
