# bitcell9t cell report

Retention, leakage and crossing corners of the extracted bitcell9t with the committed sizes (M1/M3 0.84/0.22, M2/M4 0.42/0.50, M5 to M7 0.84/0.22, M8/M9 1.26/1.00 um). Every run is at 0.4 V with gmin at 1e-15 S and one thread for each ngspice run. Four runs of 2026-12-24 give the figures, each on two cores. Run A was made on the commit that added the butterfly files and the leakage figures to the deck, and run B with the knob script committed with this report. Runs C and D were made after the weight-zero share was moved to a 250 ns window. That change moves the time steps of the transient that the write ramp shares, and the write margin read at fs went from 9.3 mV in the first crossing run to 10.9 mV, at ff from 165.1 to 165.0 mV. Every other figure of the crossings agreed within its printed digits.

| Run | Command | Date (UTC) |
|---|---|---|
| A | `taskset -c 0,1 signoff run signoff/cim_column.toml -j 2` (SIGNOFF OPEN, the open items of signoff/pending only) | 2026-12-24 02:55 |
| B | `make drv-knobs JOBS=2` (benches/drv_knobs.tcl) | 2026-12-24 03:10 |
| C | `taskset -c 4,5 make crossings JOBS=2`, which is `signoff sim signoff/crossings.toml cell_static cell_strength --corner tt,ss_low_rc,ff_high_rc,sf,fs,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/crossings`, after weight_zero_share was moved to a 250 ns window | 2026-12-24 03:17 |
| D | `taskset -c 2,3 tclsh benches/wiring_bounds.tcl -jobs 2` on the netlist of `signoff extract` | 2026-12-24 03:16 |

The butterfly curves of run A are drawn in doc/butterfly.svg by `make butterfly`.

## 1 Data retention voltage

cell_static finds DRV by bisection of the hold supply from 20 mV to 0.4 V. It stops when the bracket is below 4 mV, which is a bracket of 2.97 mV, and reports its upper end, the least supply where both lobes hold a square above 1 mV on a grid of u of VDD / 20. The mean and the sigma (n - 1, as signoff's) are taken over the drv_mv of the 40 run logs tt_sample_1 to tt_sample_40 of run A.

| Figure | Value |
|---|---|
| DRV at tt, ss, ff (no mismatch) | 177.3, 171.4, 180.3 mV |
| DRV over 40 samples at tt: mean | 188.9 mV |
| sigma | 11.8 mV |
| least, largest | 168.4, 218.9 mV |

The paper gives a mean DRV near 74 mV. The extracted cell reads 177.3 mV at tt, and the schematic 192.2 mV (run B). A reading of 148 mV at tt was not seen on this tree.

### 1.1 Dependence on the criterion

Run B also steps the hold supply by 1 mV and takes the least lobe at each step. The lobe grows by 0.65 mV for each mV of supply above the point where it opens, so the threshold moves DRV by about 1.5 mV for each mV of threshold. The grid of u does not matter: VDD / 20 and VDD / 100 give the same supply for every threshold.

| Criterion (both lobes above) | Extracted | Schematic |
|---|---|---|
| 1 uV (open at all) | 174 mV | 189 mV |
| 1 mV (the deck's) | 176 mV | 190 mV |
| 5 mV | 182 mV | 196 mV |
| 10 mV | 190 mV | 204 mV |
| the deck's bisection | 177.3 mV | 192.2 mV |

So the deck's figure lies 1.3 to 2.2 mV above its own criterion stepped by 1 mV (its bisection bracket is 2.97 mV), and 3.2 to 3.3 mV above the supply where the lobes just open. The gap to the paper is not a matter of the criterion.

### 1.2 Sizing knobs

Run B changes one device pair of the committed sizes at a time and runs cell_static on the schematic at tt (DRV resolution 2.97 mV), and cell_strength on the same netlist for the currents of the pull-down and the pull-up at |Vgs| = |Vds| = 0.4 V.

| Knob | Change (um) | DRV (mV) | Change (mV) | HSNM hold (mV) | Write margin (mV) | Leakage hold / standby (pA) | Pull-down (nA) | Pull-up (pA) |
|---|---|---|---|---|---|---|---|---|
| as committed |  | 192.2 | 0 | 118.1 | 154.5 | 0.1246 / 0.1147 | 1.421 | 13.78 |
| pull-up L | M2/M4 L 0.50 to 0.25 | 70.5 | -121.7 | 161.9 | 22.6 | 0.1759 / 0.1660 | 1.421 | 464.90 |
| pull-up L | M2/M4 L 0.50 to 1.00 | 248.6 | +56.4 | 91.1 | 202.7 | 0.1245 / 0.1146 | 1.421 | 3.05 |
| pull-up W | M2/M4 W 0.42 to 0.84 | 239.7 | +47.5 | 93.9 | 196.7 | 0.1245 / 0.1146 | 1.421 | 3.77 |
| pull-up W | M2/M4 W 0.42 to 1.68 | 260.5 | +68.3 | 84.5 | 209.9 | 0.1245 / 0.1146 | 1.421 | 2.39 |
| pull-down W | M1/M3 W 0.84 to 0.42 | 198.1 | +5.9 | 110.6 | 152.9 | 0.1359 / 0.1260 | 1.798 | 13.78 |
| pull-down W | M1/M3 W 0.84 to 1.68 | 207.0 | +14.8 | 104.2 | 152.6 | 0.1502 / 0.1402 | 2.459 | 13.78 |
| pull-down L | M1/M3 L 0.22 to 0.15 | 198.1 | +5.9 | 109.6 | 152.9 | 0.1454 / 0.1355 | 1.392 | 13.78 |
| pull-down L | M1/M3 L 0.22 to 0.50 | 224.8 | +32.7 | 95.1 | 152.7 | 0.1859 / 0.1760 | 2.281 | 13.78 |
| write pair W | M5/M6 W 0.84 to 0.42 | 198.1 | +5.9 | 118.0 | 154.5 | 0.1310 / 0.1196 | 1.421 | 13.78 |
| write pair W | M5/M6 W 0.84 to 1.68 | 204.1 | +11.9 | 117.9 | 154.6 | 0.1382 / 0.1258 | 1.421 | 13.78 |
| write tail W | M7 W 0.84 to 0.42 | 192.2 | 0 | 118.1 | 166.6 | 0.1250 / 0.1177 | 1.421 | 13.78 |
| write tail W | M7 W 0.84 to 1.68 | 192.2 | 0 | 118.1 | 180.5 | 0.1255 / 0.1205 | 1.421 | 13.78 |

The ratio of pull-up to pull-down current sets DRV. As committed the pull-up carries 13.8 pA against 1.42 nA in the pull-down, a ratio of 0.0097, so the two equal inverters switch near 0.12 V at 0.4 V, and both lobes narrow together as the supply falls. Every pull-up knob that raises that ratio lowers DRV and the write margin together, and every one that lowers it raises both. In the kit's pfet_01v8 the pull-up is strongest at the least width: 3.77 pA at W 0.84 and 2.39 pA at W 1.68 against 13.8 pA at 0.42 um, so a wider pull-up raises DRV by 48 to 68 mV. It is the length that strengthens it: L 0.25 um carries 465 pA and gives DRV 70.5 mV, near the paper's 74 mV, but the write margin falls from 154.5 to 22.6 mV at tt, and L 1.00 um raises DRV by 56 mV. The pull-down is weakest as committed among the sizes tried (1.80 nA at W 0.42, 2.46 nA at W 1.68, 2.28 nA at L 0.50), and each of those raises DRV by 6 to 33 mV. At L 0.15 um it is 2% weaker and DRV still rises by 5.9 mV, so there the ratio is not the whole story. The write pair moves DRV by 6 to 12 mV and the write tail not at all. The crossing fs (section 3) shows the same trade as the short pull-up: a pull-up 7.5 times stronger than at tt gives DRV 70.5 mV and a write margin of 9.3 mV. The sizes are not changed here.

## 2 Leakage

cell_static prints the leakage with the footers at VSS (hold) and at VDD (standby) as leakage_hold_na and leakage_standby_na, each the larger of its stored one and stored zero. leakage_na, the worst of all four, is used by the locked rows leakage and leakage_mc. Extracted cell, run A.

| Figure | Hold, footers at VSS | Standby, footers at VDD |
|---|---|---|
| tt | 0.0680 pA | 0.0357 pA |
| ss, ff | 0.0414, 0.1151 pA | 0.0257, 0.0526 pA |
| 40 samples at tt: mean | 0.0713 pA | 0.0438 pA |
| sigma | 0.0113 pA | 0.0080 pA |
| least, largest | 0.0556, 0.1134 pA | 0.0315, 0.0662 pA |

In every sample the hold leakage is the larger, so leakage_na equals leakage_hold_na there.

## 3 Crossings

signoff/crossings.toml includes signoff/cim_column.toml, and with it the locked limits, and adds the corners below, all at 0.4 V. It is used only with `signoff sim` (`make crossings`, run C). Its bench cell_strength gives the currents of the cell's pull-down (Q = QB = VDD) and pull-up (Q = QB = 0) at |Vgs| = |Vds| = 0.4 V. The figures of cell_static are those of the extracted cell.

| Corner | Process, wiring, temp | Pull-down (nA) | Pull-up (pA) | HSNM hold / standby (mV) | Write margin (mV) | Leakage (pA) | Leakage hold / standby (pA) | DRV (mV) | Read current (nA) | rbl_share_counts |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, typical, 27 C | 1.42 | 13.8 | 118.7 / 118.8 | 152.6 | 0.0680 | 0.0680 / 0.0357 | 177.3 | 1.76 | 0.278 |
| ss_low_rc | ss, low R and C, 27 C | 0.658 (0.46x) | 10.2 (0.74x) | 124.3 / 124.4 | 136.9 | 0.0414 | 0.0414 / 0.0257 | 171.4 | 1.00 | 0.168 |
| ff_high_rc | ff, high R and C, 27 C | 3.15 (2.22x) | 20.0 (1.45x) | 114.5 / 114.6 | 165.0 | 0.1151 | 0.1151 / 0.0526 | 180.3 | 3.06 | 0.419 |
| sf | sf, typical, 27 C | 6.74 (4.74x) | 1.49 (0.11x) | 52.3 / 53.2 | 280.0 | 0.228 | 0.228 / 0.131 | 308.0 | 4.42 | 0.535 |
| fs | fs, typical, 27 C | 0.287 (0.20x) | 104 (7.55x) | 166.2 / 166.2 | 10.9 | 0.0272 | 0.0272 / 0.0181 | 70.5 | 0.681 | 0.105 |
| ss_cold | ss, high R and C, -40 C | 0.0202 (0.014x) | 0.0236 (0.0017x) | 90.6 / 90.7 | 81.3 | 0.00293 | 0.00216 / 0.00293 | 272.3 | 0.0522 | 0.001 |
| ff_hot | ff, low R and C, 125 C | 44.2 (31x) | 2720 (198x) | 132.6 / 132.7 | 125.2 | 108.1 | 86.3 / 108.1 | 183.3 | 26.5 | 0.781 |

The kit's corner sf gives this cell a fast nfet and a slow pfet (pull-down 4.7 times, pull-up 0.11 times tt), and fs the reverse.

Every locked row and the own row weight_zero_share hold at every crossing. HSNM is least at sf (52.3 mV against at least 30 mV), the write margin least at fs (10.9 mV against above 0), the leakage largest at ff_hot (0.108 nA against at most 1 nA) and the weight-zero share largest at ff_hot (0.78 count against at most 1). At fs the pull-up is 7.5 times stronger than at tt and the pull-down 5 times weaker, so the write margin there is the cell's closest figure. An earlier run of this section, made before weight_zero_share was read over a 250 ns window, read 5.12 counts at ff_hot. That reading was taken 2 us after a 2 us pulse and was mostly the leakage of the floating share at 125 C. rbl_edge_counts, read 2 us after the window, is 4.22 counts at ff_hot for the same reason (RBL falls by 8 mV in the 1 us before the pulse).

The R and C crossings read the same figures as the locked ss and ff. signoff's res and cap keys choose the kit's resistor and capacitor models, and the extracted cell has none. Its wiring is lumped capacitance from Magic (parasitics "c"), which is the same at every corner, and signoff gives no way to scale it. `make wiring-bounds` (benches/wiring_bounds.tcl) stands in. It runs cell_static with every one of the 65 wiring capacitors of the extracted cell removed at ss and doubled at ff, which bounds any wiring corner. Run D of the table above, on 2026-12-24 at 0.4 V and 27 C, gives the figures.

| Case | HSNM (mV) | Write margin (mV) | Leakage (pA) | DRV (mV) | Read current (nA) | rbl_share_counts | rbl_edge_counts |
|---|---|---|---|---|---|---|---|
| ss, no wiring | 124.3 | 138.6 | 0.0414 | 171.4 | 1.00 | 0.253 | 0.115 |
| ff, wiring doubled | 114.5 | 164.5 | 0.1151 | 180.3 | 3.06 | 0.306 | 0.362 |

The static figures do not depend on the wiring. The write margin moves by 1.7 mV at ss without wiring and the weight-zero share by up to 0.11 count, and every row holds.

## 4 Run time

benches/cell_static.sp now writes the butterfly curves and prints the two leakage figures. Every figure that it printed before is unchanged in all 43 runs of run A (tt, ss, ff and 40 samples, compared digit by digit with a run of the parent commit). The deck of run A at tt, run alone three times on one core with signoff's .spiceinit, took 6.26, 6.27 and 6.32 s, against 6.34, 5.97 and 6.11 s for the parent commit's deck, so the change adds about 0.1 s. `signoff sim signoff/cim_column.toml cell_static --corner tt --samples 0` took 8.7 s, extraction included.
