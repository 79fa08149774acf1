# cim_converter report

cim_converter is the column's single-slope converter. After the window, a ramp of unit stacks discharges RBL at a constant current. A three-stage ring, starved by unit stacks, clocks a seven-bit down-counter preset to 127 at START, and the comparator stops the ring when RBL reaches its threshold. The code is the preset less the ring cycles counted, so it rises with the count. Every current of the ramp, the comparator load and the ring comes from cim_unit, an exact copy of the bitcell's read stack (M9 over M8, nfet 1.26/1.00 um each), because a stack of another width or length does not hold its ratio to the cell over the corners. The cell is hand-written in cells/cim_converter.spice and has no layout yet.

Every figure below comes from runs of 2026-12-24 on the schematic at 0.4 V and 27 C, with gmin at 1e-15 S and one thread for each ngspice run, each with its output in a scratch folder outside the repository. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `taskset -c 6,7 signoff sim signoff/cim_column.toml converter --corner tt,ss,ff --samples 0 -j 2`, the first part of `make converter-corners` |
| B | `taskset -c 6,7 signoff sim signoff/crossings.toml converter --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot --samples 0 -j 2`, the second part of `make converter-corners` |
| C | `taskset -c 6,7 signoff sim signoff/cim_column.toml converter --corner tt,ss,ff --samples 0 --at count_stride=1 -j 2`, as `make converter-linearity`: all 17 counts at tt, ss and ff |
| D | `taskset -c 6,7 signoff sim signoff/converter_spread.toml converter --corner tt --samples 40 -j 2`, as `make converter-spread` |
| E | ngspice probes of the ring, the unit stacks and the comparator devices, in scratch folders outside the repository (sections 3, 7, 8 and 9) |
| F | `taskset -c 6,7 signoff sim signoff/cim_column.toml counter --corner tt,ss,ff --samples 0 -j 2` |

## 1 Ports

The ports of cim_converter are given in the following table.

| Port | Direction | Function |
|---|---|---|
| RBL | inout | read bitline, ramped down during conversion |
| FTR | input | return of every unit stack, joined to FTRR in the column |
| START | input | high presets the counter to 127 |
| CONV | input | high turns the ramp on and lets the ring run |
| CK | output | ring output and counter clock, a port so that a bench can clock the counter while CONV is low |
| TRIP | output | comparator output, high once RBL is below the threshold |
| D0 to D6 | output | counter bits, D0 least significant |
| VDD, VSS | supply | 0.4 V and ground |

## 2 Circuit

The ramp is three strings in parallel, each of eight unit stacks in series from RBL to FTR. Every M9 gate is at VDD and every M8 gate at CONV. A string carries 0.1192 (tt), 0.1185 (ss) and 0.1200 (ff) of one unit stack at RBL = 0.4 V (run E), and the three strings carry 0.6271 nA at tt on the bench's RBL between 0.35 and 0.25 V (run A). The ramp is three strings because RBL is about 1.5 pF, a capacitance chosen by the replica window of the column, and the ramp grows with RBL by whole strings so that the gain and the ring cycles of a conversion keep their values. Its mismatch averages over 48 devices, so it spreads by 1.6% over the 40 samples of run D against 7.6% for one stack.

The comparator is a pfet of 0.84/0.15 um with RBL on its gate and its source at VDD, loaded by one unit stack. Its drain is TRIP. A NOR of TRIP and the complement of CONV gives RUN, which enables the ring. The load stays on, so TRIP is held low while RBL is high, and the comparator draws current only from its threshold until the next precharge.

Each ring stage pulls down through one unit stack and up through a pfet of 2.00/0.15 um that mirrors one unit stack from a reference (a diode pfet of the same size over a unit stack). Its switches are nfet 1.26/0.30 and pfet 1.26/0.15 um, and an nfet of 0.42/0.30 um is added as load on each output. The first stage is a NAND with RUN, so the ring stops with CK high. The reference stays on, so a stopped ring holds CK high through its pull-ups instead of leaving it to leakage. It draws one unit-stack current (1.76 nA at tt) from VDD to FTR at every time outside standby.

The counter has seven static master-slave flip-flops of transmission gates, 22 devices each. Each toggles on the falling edge of its clock, and bit i+1 is clocked by the complement of bit i, so it toggles when bit i rises from 0 to 1. START drives a NOR in each latch loop and holds every bit at one whatever the clock does. The nfets on the path from CK to the output are 0.55/0.25 um, which carry 1.6 times the current of 0.42/0.30 at ss for about the same gate area. In the counter bench (benches/counter.sp, 50 ns bench edges) D0 follows a falling CK by 414 to 523 ns at tt, 1087 to 1307 ns at ss and 176 to 192 ns at ff, and the counter counts with a half period down to 1.0 us (tt), 2.5 us (ss) and 0.5 us (ff). A ripple through all seven bits takes 7.9 us at tt and 19.9 us at ss. Driven by the ring, whose edges are slower, D0 follows CK by about 1.1 us (tt) and 2.75 us (ss), which is under a third of the half period of 9.3 us at ss.

## 3 Ring period

The ring period is measured on the converter bench over ten cycles of count 0 (run A). The same converter with two unit stacks and two mirror pfets in each ring stage, all else equal, was run beside it at each corner to see how much of the period the starving current sets (run E, on the converter before the counter reached its final sizes). The results are given in the following table.

| Corner | Unit stack (nA) | Ring period, run A (us) | Run E, one stack (us) | Run E, two stacks (us) | Share set by the stacks |
|---|---|---|---|---|---|
| tt | 1.760 | 9.66 | 9.42 | 6.50 | 62% |
| ss | 1.002 | 18.53 | 18.01 | 12.56 | 60% |
| ff | 3.057 | 5.06 | 4.97 | 3.41 | 63% |

The share is 2 (T1 - T2) / T1 for a period T = a + b / n of n stacks a stage. The rest of the period is set by the switches while their gates pass through the middle of the supply, which the unit stacks do not track. The product of period and stack current is 17.0 (tt), 18.6 (ss) and 15.5 (ff) fC, and the gain read from the codes moves by -8% at ss and +8% at ff. At 0.4 V a gate edge lasts hundreds of nanoseconds. A probe ring with switches twice as wide (run E, without the counter) ran at 12.4 us at tt with about the same ratios between corners (1.90 at ss and 0.53 at ff, against 1.92 and 0.53), so the design keeps the faster ring.

## 4 Operating point

The ramp is chosen from the RBL capacitance and the ring period at tt. The gain in codes per count is the charge that one count takes from RBL over the charge that the ramp takes in one ring period,

    g = C_RBL * dV_count / (I_ramp * T_ring)

which is 1.5 pF * 15 mV / (0.6271 nA * 9.66 us) = 3.71 codes per count at tt, against 3.75 from the codes of run A. The values are given in the following table.

| Figure | Value | Reason |
|---|---|---|
| RBL capacitance | 1.5 pF | chosen by the replica window of the column, measured on the pattern bench at tt between 0.4 and 0.16 V |
| Ramp | three parallel strings of eight unit stacks in series, 0.358 of a unit | a ratio that holds within 1% over the corners, with about a fifth of the sigma of one stack |
| Drop per count | 15 mV | the count-16 level at 0.16 V keeps every read stack above 0.15 V |
| Full-scale drop (count 16) | 0.24 V | 16 counts of 15 mV |
| Charge per count | 22.5 fC | C_RBL times the drop per count |
| Window at the cell current of tt, ss, ff | 12.8, 22.5, 7.36 us | the charge per count over one unit-stack current |
| Window in ring periods | 1.34 (tt), 1.22 (ss), 1.46 (ff) | g times the ramp fraction |
| Pedestal at tt | 19 codes | the comparator threshold moves up by 35.5 mV from tt to ff, which costs 7 codes, and the worst of 40 samples lies 13 codes below the mean |

The pedestal is defined as the preset less the code of count 16, which is the number of ring cycles counted at count 16 with the ring's start-up included. A pedestal of two codes in the worst of the 40 samples needs a mean of 15 codes at tt, and the threshold's move to ff leaves 12 codes there (run A). The spread runs at tt only, and a sample as far off as the worst one would leave ff with fewer than two codes. Count 0 reads 48 (tt), 47 (ss) and 50 (ff), and 34 in the lowest of the 40 samples, which uses 93 of the counter's 127 codes.

In the array, RBL carries a load of 14 pfets of 4/4 um in accumulation beside the read stacks and the precharge. The window of 7.36 us at ff gives the RWL edge scatter a bound of 147 ns (2% of it).

## 5 Figures at the corners

The figures of the converter bench at each corner (run A) and the counter bench (run F) are given in the following table. The comparator threshold comes from a copy of the comparator in the bench whose input is ramped at 0.25 mV/us, about 0.6 of the converter's ramp of 0.42 mV/us at tt. The crowbar current is the supply current of that copy at its threshold, and the delay runs from RBL crossing the threshold to TRIP crossing half the supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| code_0, code_8, code_16 | 48, 78, 108 | 47, 75, 102 | 50, 82, 115 |
| gain_codes (codes per count) | 3.7500 | 3.4375 | 4.0625 |
| pedestal_codes | 19 | 25 | 12 |
| ring_period_ns | 9663 | 18530 | 5063 |
| Ramp current (nA) | 0.6271 | 0.3549 | 1.0969 |
| Comparator threshold (mV) | 97.6 | 67.6 | 133.1 |
| comparator_mv, RBL at the trip of count 0 (mV) | 97.4 | 67.5 | 133.0 |
| Comparator delay at counts 0, 8, 16 (ns) | 383, 431, 355 | 602, 541, 457 | 244, 232, 233 |
| delay_spread_counts | 0.0021 | 0.0023 | 0.0005 |
| Crowbar current at the threshold (nA) | 1.70 | 0.97 | 2.96 |
| conversion_us at count 0 | 735 | 1433 | 371 |
| counter_errors over 128 clocks (run F) | 0 | 0 | 0 |

Every converter row holds with margin: the gain lies within 2.5 to 5, the pedestal is at least 2 codes, the delay spread is under 0.1 count and the counter reads every code right. The delays scatter by up to 175 ns between counts (ss, run C), which is within the largest step of the transient near the trip, and that is under 0.003 count.

## 6 All 17 counts

Run C converts every count from 0 to 16 at each corner. The codes and the figures of benches/converter.tcl are given in the following table.

| Corner | Codes of counts 16 down to 0 | converter_inl_lsb | converter_dnl_lsb |
|---|---|---|---|
| tt | 108 104 100 96 93 89 85 81 78 74 70 67 63 59 55 52 48 | 0.200 | 0.200 |
| ss | 102 99 95 92 88 85 81 78 75 71 68 64 61 57 54 51 47 | 0.164 | 0.164 |
| ff | 115 111 107 103 99 95 90 86 82 78 74 70 66 62 58 54 50 | 0.154 | 0.231 |

The converter alone is within quantisation of a straight line at every corner. The delay spread over the 17 counts is 0.0028 count at most.

## 7 Spread over 40 samples

Run D converts counts 0, 8 and 16 in 40 samples at tt. The spread is given in the following table.

| Figure | Least | Largest | Mean | Sigma |
|---|---|---|---|---|
| gain_codes | 2.875 | 4.188 | 3.66 | 8.2% |
| pedestal_codes | 8 | 30 | 20.7 | 4.60 |
| comparator_mv | 60.8 | 139.7 | 91.9 | 16.1 mV |
| delay_spread_counts | 0.0002 | 0.0032 | | |
| ring_period_ns | 8667 | 12579 | 9938 | 8.4% |
| Ramp current (nA) | 0.6077 | 0.6456 | 0.6247 | 1.6% |
| conversion_us at count 0 | 645 | 836 | 753 | 42.1 us |

The gain spread is the ring's. The ramp spreads by 1.6%, and the product of ramp current and ring period by 8.4%. The least gain, 2.875 codes per count, is 0.375 above the lower bound. A probe of 20 draws of the ring alone (run E) with the mirror pfets widened to 8.0/0.15 um read a period sigma of 5.1% against 6.4% for the ring as drawn. Twenty draws do not separate two sigmas this close, so the ring was left as it is. The comparator's threshold sigma of 16.1 mV comes from its pfet of 0.84/0.15 um, and it moves only the pedestal. The least pedestal, 8 codes in sample 21, comes with the highest threshold of the draw (139.7 mV). In a sample the bench's copy of the comparator carries mismatch of its own, so each delay is taken from the copy's threshold. Only the spread of the three delays of one sample is meaningful, and that stays under 0.0032 count.

## 8 Crossings

Run B converts at the crossings. The n and p strengths of each process section are given below as the current of one unit stack and of the comparator's pfet of 0.84/0.15 um at |Vgs| = |Vds| = 0.4 V (run E).

| Section | Unit stack (nA) | pfet 0.84/0.15 (nA) | pfet over stack |
|---|---|---|---|
| tt | 1.760 | 9.76 | 5.55 |
| ss | 1.002 | 3.59 | 3.58 |
| ff | 3.057 | 29.1 | 9.52 |
| sf | 4.415 | 2.02 | 0.46 |
| fs | 0.681 | 45.4 | 66.6 |

In this kit the section named sf has the fast nfet and the slow pfet. The results of run B are given in the following table.

| Corner | Result |
|---|---|
| ss_low_rc | as ss (gain 3.4375, pedestal 25), because the schematic has no wiring for the R and C corners to act on |
| ff_high_rc | as ff (gain 4.0625, pedestal 12), for the same reason |
| sf | the comparator never trips: its pfet carries less than one unit stack even with RBL at VSS, and the ring runs until the end of the transient |
| fs | the comparator has tripped before the ramp starts, its threshold lying above the count-16 level of 0.16 V, so the ring never runs and count 16 reads the preset |
| ss_cold | the comparator never trips and count 16 counts one ring cycle in its 600 us, after which counts 8 and 0 abort with a timestep too small, because their stop times rest on the trip of count 16 |
| ff_hot | the comparator has tripped before the ramp starts, as at fs (RBL at the trip of count 0 is 286 mV), and count 16 reads 124 |

The crossings that the specification allows hold. The skewed sections and the designer's extremes of temperature do not, because the threshold of a pfet against an nfet stack moves by n Vt ln of the ratio of their strengths, which changes by a factor of 12 each way between tt and sf or fs. A threshold that must lie between 0 V and the count-16 level cannot take that. These four cases stand in signoff/pending as euclase:crossings:converter.

## 9 Integration settings

The bench uses ngspice's default trapezoidal integration, with the largest step at 0.4 us for count 16 and a twentieth of the ring period measured there for the other counts. A run with gear integration, chgtol at 1e-18 C, reltol at 1e-4 and a step ten times smaller gave the same codes at tt (on the converter with one ramp string and an RBL of 450 fF) and codes within one at ff, and ring periods 0.56% (tt) and 0.54% (ff) below those of the bench (run E). Gear with chgtol at 1e-18 C alone gave ring periods 0.5% longer than trapezoidal integration and ran 7% (tt) and 20% (ff) slower. The counter bench, whose CK edges come from a 50 ns source, reads codes wrong with trapezoidal integration at the default chgtol, so it keeps gear with chgtol at 1e-18 C.

## 10 Open points

When RUN falls in the short span in which the first ring stage is already falling, the NAND is stopped in the middle of an edge and can send a short pulse on CK. In a probe of the counter that dropped CONV while the ring ran, the last CK pulse of about 0.55 us was counted at ff and not at tt. No code of runs A, C, D and F was wrong or out of order, but a pulse of a length between those two could leave bit 0 half-toggled. Latching RUN on the low phase of CK would stop the ring only on a whole cycle. The linearity bench over 40 samples will show whether it is needed.
