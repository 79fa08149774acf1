# bitcell9t cell report

Retention, leakage and crossing corners of the extracted bitcell9t with the sizes that the sizing engine chose for write settling on its fitted grid (W/L of M1/M3 0.84/0.22, M2/M4 0.42/0.25, M5 to M7 3.00/1.00, M8/M9 1.26/1.00 um). Since 2026-12-25 the engine sizes on the kit's grid, and the committed cell has pull-downs of 0.600/0.220 um and write devices of 2.835/1.000 um. The runs of this report were not made again on that cell, so its figures are of the earlier one, and the README gives the signoff figures of the committed cell. The earlier sizes had the pull-ups at 0.42/0.50 and the write devices at 0.84/0.22 um. Every run is at 0.4 V with gmin at 1e-15 S and one thread for each ngspice run. Five runs of 2026-12-24 on the tree with the committed sizes give the figures. Runs B to E were made one after the other on two cores, after run A had finished. cell_static also reads the write settling time from its own trace through its post script benches/write_settle.tcl. write_settle_us is the time from the rise of WWL (a pulse 20 us wide at half the supply, with 1 us edges) until the node that rises stays within 10 mV of VDD, the larger of the write of one and the write of zero.

The runs are listed below.

| Run | Command | Finished (UTC) |
|---|---|---|
| A | `signoff run signoff/cim_column.toml` (SIGNOFF OPEN, the open items of signoff/pending only) | 2026-12-24 06:25 |
| B | `taskset -c 4,5 make drv-knobs JOBS=2` (benches/drv_knobs.tcl), with write_settle_us read from the trace of each of its cell_static runs by benches/write_settle.tcl | 2026-12-24 06:31 |
| C | `taskset -c 4,5 make crossings JOBS=2`, which is `signoff sim signoff/crossings.toml cell_static cell_strength --corner tt,ss_low_rc,ff_high_rc,sf,fs,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/crossings`, exit 1 because write_settle missed | 2026-12-24 06:32 |
| D | `taskset -c 4,5 make wiring-bounds JOBS=2`, which is `signoff extract` and `tclsh benches/wiring_bounds.tcl -jobs 2`, with write_settle_us read from the trace of each case by benches/write_settle.tcl | 2026-12-24 06:36 |
| E | `taskset -c 4,5 signoff sim signoff/cim_column.toml cell_static --corner tt --samples 0 --out build/signoff/cell_static_time`, timed (section 4) | 2026-12-24 06:36 |

The butterfly curves in doc/butterfly.svg are those of run A at tt, ss and ff, drawn by doc/butterfly.tcl from its cell_static runs.

## 1 Data retention voltage

cell_static finds DRV by bisection of the hold supply from 20 mV to 0.4 V. It stops when the bracket is below 4 mV, which is a bracket of 2.97 mV, and reports its upper end, the least supply where both lobes hold a square above 1 mV on a grid of u of VDD / 20. The mean and the sigma (n - 1, as signoff's) are taken over the drv_mv of the 40 run logs tt_sample_1 to tt_sample_40 of run A.

The figures of run A are given below.

| Figure | Value |
|---|---|
| DRV at tt, ss, ff (no mismatch) | 76.4, 85.3, 85.3 mV |
| DRV over 40 samples at tt: mean | 95.1 mV |
| sigma | 11.5 mV |
| least, largest | 76.4, 126.9 mV |

Every figure lies on the grid of the bisection, so ss and ff read the same supply. The paper (An Ultra-Low Energy Subthreshold SRAM Bitcell for Energy Constrained Biomedical Applications) gives a mean DRV near 74 mV. The extracted cell reads 76.4 mV at tt without mismatch, 2.4 mV above it, and the schematic 79.4 mV (run B). The mean of the 40 samples is 95.1 mV. The earlier sizes read 177.3 mV at tt on the extracted cell.

### 1.1 Dependence on the criterion

Run B also steps the hold supply by 1 mV and takes the least lobe at each step. Above the supply where they open, the lobes grow by 0.4 to 0.5 mV for each mV of supply, so the threshold moves DRV by 2 to 2.5 mV for each mV of threshold. The grid of u does not matter, as VDD / 20 and VDD / 100 give the same supply for every threshold.

The table gives the least supply that each criterion accepts.

| Criterion (both lobes above) | Extracted | Schematic |
|---|---|---|
| 1 uV (open at all) | 71 mV | 73 mV |
| 1 mV (the deck's) | 76 mV | 78 mV |
| 5 mV | 86 mV | 88 mV |
| 10 mV | 96 mV | 99 mV |
| the deck's bisection | 76.4 mV (run A) | 79.4 mV |

So the deck's figure lies 0.4 to 1.4 mV above its own criterion stepped by 1 mV (its bisection bracket is 2.97 mV), and 5.4 to 6.4 mV above the supply where the lobes just open. With the deck's criterion the extracted cell at tt lies within one bracket of the paper's 74 mV, and the lobes open below it.

### 1.2 Sizing knobs

Run B changes one device pair of the committed sizes at a time and runs cell_static on the schematic at tt (DRV resolution 2.97 mV), and cell_strength on the same netlist for the currents of the pull-down and the pull-up at |Vgs| = |Vds| = 0.4 V. Each knob is taken to both sides of the committed value, except the pull-up width, which is committed at the kit's least width of 0.42 um, and the write pair and tail, which were run at 0.84 and 2.00 um only, both narrower than committed.

The figures of every variant are given below.

| Knob | Change (um) | DRV (mV) | Change (mV) | HSNM hold (mV) | Write margin (mV) | write_settle_us | Leakage hold / standby (pA) | Pull-down (nA) | Pull-up (pA) |
|---|---|---|---|---|---|---|---|---|---|
| as committed |  | 79.4 | 0 | 161.9 | 108.5 | 7.51 | 0.2475 / 0.2406 | 1.422 | 464.90 |
| pull-up L | M2/M4 L 0.25 to 0.22 | 82.3 | +3.0 | 156.5 | 92.5 | 5.27 | 0.3011 / 0.2941 | 1.422 | 732.61 |
| pull-up L | M2/M4 L 0.25 to 0.30 | 112.0 | +32.7 | 162.6 | 138.4 | 15.28 | 0.2043 / 0.1973 | 1.422 | 209.14 |
| pull-up W | M2/M4 W 0.42 to 0.84 | 129.8 | +50.5 | 159.7 | 132.2 | 14.34 | 0.2003 / 0.1934 | 1.422 | 249.17 |
| pull-up W | M2/M4 W 0.42 to 1.68 | 159.5 | +80.2 | 151.1 | 148.5 | 23.70 | 0.1975 / 0.1906 | 1.422 | 158.49 |
| pull-down W | M1/M3 W 0.84 to 0.42 | 76.4 | -3.0 | 162.9 | 108.9 | 6.59 | 0.2589 / 0.2519 | 1.798 | 464.90 |
| pull-down W | M1/M3 W 0.84 to 1.68 | 73.4 | -5.9 | 163.6 | 108.4 | 9.34 | 0.2731 / 0.2661 | 2.459 | 464.90 |
| pull-down L | M1/M3 L 0.22 to 0.15 | 79.4 | 0 | 156.9 | 108.9 | 7.31 | 0.2683 / 0.2614 | 1.392 | 464.90 |
| pull-down L | M1/M3 L 0.22 to 0.50 | 73.4 | -5.9 | 164.7 | 109.2 | 8.17 | 0.3089 / 0.3019 | 2.281 | 464.90 |
| write pair W | M5/M6 W 3.00 to 0.84 | 70.5 | -8.9 | 161.9 | 105.5 | 6.77 | 0.1890 / 0.1894 | 1.421 | 464.90 |
| write pair W | M5/M6 W 3.00 to 2.00 | 73.4 | -5.9 | 161.9 | 109.2 | 7.04 | 0.2182 / 0.2139 | 1.421 | 464.90 |
| write tail W | M7 W 3.00 to 0.84 | 79.4 | 0 | 161.9 | 62.5 | 8.66 | 0.2356 / 0.2232 | 1.421 | 464.90 |
| write tail W | M7 W 3.00 to 2.00 | 79.4 | 0 | 161.9 | 92.5 | 7.72 | 0.2419 / 0.2324 | 1.421 | 464.90 |

The pull-up sets DRV, the write margin and the write settling together. As committed it carries 465 pA against 1.42 nA in the pull-down, a ratio of 0.33. Every knob that weakens it (L 0.30 um, W 0.84 and 1.68 um, 158 to 249 pA) raises DRV by 33 to 80 mV and the write margin by 24 to 40 mV, and slows the write settling from 7.5 us to between 14 and 24 us. In the kit's pfet_01v8 the pull-up is strongest at the least width, so only a shorter length can strengthen it. At L 0.22 um it carries 733 pA and settles in 5.3 us, but the write margin falls to 92.5 mV and HSNM to 156.5 mV, and DRV does not fall. It rises by one step of the bisection to 82.3 mV. With the earlier sizes a shorter pull-up lowered DRV, from 192.2 mV on the schematic at L 0.50 um to 70.5 mV at L 0.25 um with the write devices at 0.84/0.22 um (the earlier knob run). Below the committed L 0.25 um that trade no longer holds.

The pull-down moves DRV by at most 5.9 mV, two steps of the bisection. Each stronger pull-down tried (1.80 nA at W 0.42, 2.46 nA at W 1.68, 2.28 nA at L 0.50) lowers DRV by 3.0 to 5.9 mV and raises the hold leakage by 5 to 25%, and at L 0.15 um, 2% weaker, DRV does not move. The write settling slows to 9.34 us at W 1.68 um and 8.17 us at L 0.50 um, and speeds up to 6.59 us at W 0.42 um.

A narrower write pair costs neither DRV nor settling time. At 0.84 um it lowers DRV by 8.9 mV to 70.5 mV, the hold leakage by 24% and the write settling to 6.77 us, while the write margin falls by 3.0 mV. The tail sets the write margin. At 0.84 um the margin falls from 108.5 to 62.5 mV and the settling slows to 8.66 us, while DRV stays at 79.4 mV. No write device wider than 3.00 um was run. Run B changes no committed size. At the crossing fs (section 3) the pull-up carries 5.0 times and the pull-down 0.20 times its tt current, and there DRV rises to 207.0 mV, the write margin falls to 6.4 mV and a 20 us write does not take.

## 2 Leakage

cell_static prints the leakage with the footers at VSS (hold) and at VDD (standby) as leakage_hold_na and leakage_standby_na, each the larger of its stored one and stored zero. leakage_na, the worst of all four, is used by the locked rows leakage and leakage_mc.

The figures of the extracted cell in run A are given below.

| Figure | Hold, footers at VSS | Standby, footers at VDD |
|---|---|---|
| tt | 0.1926 pA | 0.1633 pA |
| ss, ff | 0.0998, 0.4400 pA | 0.0869, 0.3809 pA |
| 40 samples at tt: mean | 0.1977 pA | 0.1940 pA |
| sigma | 0.0213 pA | 0.0449 pA |
| least, largest | 0.1620, 0.2746 pA | 0.1410, 0.3538 pA |

The hold leakage is the larger at tt, ss and ff and in 24 of the 40 samples, and the standby leakage in the other 16, so leakage_na takes either. The largest figure, 0.354 pA in standby in tt_sample_25, sets leakage_mc. The earlier sizes read 0.0680 pA in hold at tt. Both the shorter pull-up and the wider write pair raise it (section 1.2).

## 3 Crossings

signoff/crossings.toml includes signoff/cim_column.toml, and with it the locked limits, and adds the corners below, all at 0.4 V. It is used only with `signoff sim` (`make crossings`, run C). Its bench cell_strength gives the currents of the cell's pull-down (Q = QB = VDD) and pull-up (Q = QB = 0) at |Vgs| = |Vds| = 0.4 V. The figures of cell_static are those of the extracted cell.

The figures of run C at every crossing are given below, with the currents also as a multiple of tt.

| Corner | Process, wiring, temp | Pull-down (nA) | Pull-up (pA) | HSNM hold / standby (mV) | Write margin (mV) | Leakage (pA) | Leakage hold / standby (pA) | DRV (mV) | Read current (nA) | rbl_share_counts | write_settle_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, typical, 27 C | 1.42 | 465 | 161.9 / 161.9 | 109.2 | 0.193 | 0.193 / 0.163 | 76.4 | 1.76 | 0.269 | 12.5 |
| ss_low_rc | ss, low R and C, 27 C | 0.658 (0.46x) | 235 (0.50x) | 164.6 / 164.6 | 116.4 | 0.0998 | 0.0998 / 0.0869 | 85.3 | 1.00 | 0.162 | 23.3 |
| ff_high_rc | ff, high R and C, 27 C | 3.15 (2.22x) | 869 (1.87x) | 158.0 / 158.0 | 105.2 | 0.440 | 0.440 / 0.381 | 85.3 | 3.06 | 0.405 | 6.86 |
| sf | sf, typical, 27 C | 6.74 (4.74x) | 66.5 (0.14x) | 125.4 / 125.8 | 208.6 | 0.376 | 0.376 / 0.284 | 180.3 | 4.42 | 0.515 | 63.2 |
| fs | fs, typical, 27 C | 0.287 (0.20x) | 2330 (5.0x) | 100.8 / 100.8 | 6.4 | 1.08 | 1.08 / 1.07 | 207.0 | 0.681 | 0.101 | 399.5, not settled |
| ss_cold | ss, high R and C, -40 C | 0.0202 (0.014x) | 1.80 (0.0039x) | 161.6 / 161.6 | 127.0 | 0.00306 | 0.00226 / 0.00306 | 162.5 | 0.0522 | 0.0006 | 399.5, not settled |
| ff_hot | ff, low R and C, 125 C | 44.2 (31x) | 37800 (81x) | 133.3 / 133.3 | 54.2 | 351 | 302 / 351 | 147.7 | 26.5 | 0.752 | 0.744 |

The kit's corner sf gives this cell a fast nfet and a slow pfet (pull-down 4.7 times, pull-up 0.14 times tt), and fs the reverse (0.20 and 5.0 times).

The locked rows that run C measures (hsnm, write_margin and leakage) and the own row weight_zero_share hold at every crossing. HSNM is least at fs (100.8 mV against at least 30 mV), the write margin least at fs (6.4 mV against above 0), the leakage largest at ff_hot (0.351 nA against at most 1 nA) and the weight-zero share largest at ff_hot (0.75 count against at most 1).

The own row write_settle (at most 50 us) misses at three of the seven crossings, sf, fs and ss_cold, so run C exits 1. It holds at tt, ss_low_rc, ff_high_rc and ff_hot, and is closest to its bound at ss_low_rc (23.3 us). At sf both writes settle, but late, in 63.2 us with QB rising and 52.4 us with Q rising, because the pull-up there carries 0.14 times its tt current. At fs and ss_cold the write does not take, and write_settle_us reads 399.5 us, the span of the trace after the rise of WWL, with write_settled at 0. At fs the 20 us pulse pulls the high node of each written cell only to 0.31 V, and after WWL falls both cells return to their old state, although the write margin, taken on a slow ramp, is 6.4 mV. At ss_cold the pulse pulls the high node to 0.20 and 0.24 V and it falls on to 76 and 129 mV after the pulse, but the low node, with a pull-up of 1.8 pA, stays below 7 mV. By the end of the trace the high node has climbed back to 0.15 and 0.21 V, so neither cell has flipped in 400 us. rbl_edge_counts, which no row bounds, reads 4.06 counts at ff_hot against 0.45 at ff_high_rc (the open item rwl_edge of signoff/pending).

The R and C crossings read the same figures as the locked ss and ff of run A, to every printed digit. signoff's res and cap keys choose the kit's resistor and capacitor models, and the extracted cell has none. Its wiring is lumped capacitance from Magic (parasitics "c"), which is the same at every corner, and signoff gives no way to scale it. `make wiring-bounds` (benches/wiring_bounds.tcl) stands in. It runs cell_static with every one of the 62 wiring capacitors of the extracted cell removed at ss and doubled at ff, which bounds any wiring corner. write_settle_us was read from the trace of each case with benches/write_settle.tcl, as wiring_bounds.tcl does not print it.

The figures of run D, at 0.4 V and 27 C, are given below.

| Case | HSNM (mV) | Write margin (mV) | Leakage (pA) | DRV (mV) | Read current (nA) | rbl_share_counts | rbl_edge_counts | write_settle_us |
|---|---|---|---|---|---|---|---|---|
| ss, no wiring | 164.6 | 115.6 | 0.0998 | 85.3 | 1.00 | 0.253 | 0.115 | 18.7 |
| ff, wiring doubled | 158.0 | 104.1 | 0.440 | 85.3 | 3.06 | 0.290 | 0.347 | 8.47 |

The static figures do not depend on the wiring. The write margin moves by 0.8 mV at ss without wiring and by 1.1 mV at ff with the wiring doubled, and the weight-zero share by up to 0.12 count. The write settling falls from 23.3 to 18.7 us at ss without wiring and rises from 6.86 to 8.47 us at ff with the wiring doubled. Every row holds in both cases.

## 4 Run time

Run E times one cell_static run, the command `signoff sim signoff/cim_column.toml cell_static --corner tt --samples 0`, run once on two cores after runs B to D. Its output was given a folder of its own (--out) because signoff sim empties its output folder first, and the default is the folder of run A. It took 17.3 s of wall-clock time, which covers the extraction of the cell, the deck with its write-settling transient and the post script benches/write_settle.tcl, and its figures equal those of run A at tt. The earlier report gave 8.7 s for the same command with the earlier sizes, before the deck had its write-settling transient. No run here splits that difference between the deck and the sizes.
