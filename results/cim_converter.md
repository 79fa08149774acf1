# cim_converter report

cim_converter is the column's single-slope converter. After the window, a ramp of unit stacks discharges RBL at a constant current. A three-stage ring, starved by unit stacks, clocks a seven-bit down-counter preset to 127 at START, and the comparator stops the ring when RBL reaches its threshold. The code is the preset less the ring cycles counted, so it rises with the count. Every current of the ramp, the comparator load and the ring comes from cim_unit, an exact copy of the bitcell's read stack (M9 over M8, nfet 1.26/1.00 um each), because a stack of another width or length does not hold its ratio to the cell over the corners. The cell is hand-written in cells/cim_converter.spice and has no layout yet.

Every figure below comes from runs of 2026-12-25 on the schematic at 0.4 V and 27 C, with gmin at 1e-15 S and one thread for each ngspice run, each with its output in a scratch folder outside the repository, unless it names run E, which was made on 2026-12-24 on the converter with the earlier counter and comparator. Where runs G to M concern another counter, comparator or bench setting, they were made on copies of the repository in scratch folders. The runs are listed in the following table.

| Run | Command |
|---|---|
| A | `taskset -c 4 signoff sim signoff/cim_column.toml converter --corner C --samples 0 -j 1` for C = tt, ff and ss in turn, the first part of `make converter-corners` one corner at a time, with core 5 idle |
| B | `taskset -c 4,5 signoff sim signoff/crossings.toml converter --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot --samples 0 -j 2`, the second part of `make converter-corners` |
| C | `taskset -c 4,5 signoff sim signoff/cim_column.toml converter --corner tt,ss,ff --samples 0 --at count_stride=1 -j 2`, as `make converter-linearity`: all 17 counts at tt, ss and ff |
| D | `taskset -c 4,5 signoff sim signoff/converter_spread.toml converter --corner tt --samples 40 -j 2`, as `make converter-spread` |
| E | ngspice probes of the ring, the unit stacks and the comparator devices of 2026-12-24, in scratch folders outside the repository (sections 3, 7, 8 and 9) |
| F | `taskset -c 4,5 signoff sim signoff/cim_column.toml counter --corner tt,ss,ff --samples 0 -j 2` |
| G | run A's command at tt and ff for each of the other counters of section 11, one run at a time on core 4 with core 5 idle |
| H | `taskset -c 4 signoff sim signoff/cim_column.toml converter --corner tt,ss,ff --samples 0 -j 1` (or core 5) with the comparator pfet at 1.26, 2.10 and 2.52 um |
| I | run F's command, one corner at a time, with the line `.option method=gear chgtol=1e-18` of benches/counter.sp removed, once with the bench's largest step and once with a largest step of a twentieth of the ring period (0.485, 0.933 and 0.254 us at tt, ss and ff), the step of benches/converter.sp, and once with the bench's step and CK edges of 2.3 us at tt and ff |
| J | run F's command on a copy patched with tests/faults/counter_stuck_bit.patch |
| K | ngspice probes of the counters alone on a CK source with 2.8 us edges, of the converter bench with `rusage` after each transient, and of the ring's edges, the later ones (every figure of section 11's table) with the `.spiceinit` that signoff writes |
| L | run D's command on the counter of clocked inverters in every bit (section 11), and ngspice re-runs of the decks of its failing samples with other counters |
| M | run A's command at tt and ff for the earlier and the chosen counter, again one at a time on core 4 with core 5 idle, at a lower load of the machine |
| N | run F's command with the default integration and a largest step of 0.5 us, the setting of the column deck |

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
| D0 to D6 | output | counter bits, D0 least significant. These are the counter's own nodes, with no output buffer. Each drives one small logic input placed at the column, such as an inverter of nfet 1.0/0.30 um and pfet 1.0/0.15 um. A larger load slows the counter's ripple past the two ring periods after the trip (DONE in the column) at which the code is read, and can make it lose counts. The code figures were taken with these outputs unloaded |
| VDD, VSS | supply | 0.4 V and ground |

## 2 Circuit

The ramp is three strings in parallel, each of eight unit stacks in series from RBL to FTR. Every M9 gate is at VDD and every M8 gate at CONV. A string carries 0.1192 (tt), 0.1185 (ss) and 0.1200 (ff) of one unit stack at RBL = 0.4 V (run E), and the three strings carry 0.6269 nA at tt on the bench's RBL between 0.35 and 0.25 V (run A). The ramp is three strings because RBL is about 1.5 pF, a capacitance chosen by the replica window of the column, and the ramp grows with RBL by whole strings so that the gain and the ring cycles of a conversion keep their values. Its mismatch averages over 48 devices, so it spreads by 1.6% over the 40 samples of run D against 7.6% for one stack.

The comparator is a pfet of 1.68/0.15 um with RBL on its gate and its source at VDD, loaded by one unit stack. Its drain is TRIP. A NOR of TRIP and the complement of CONV gives RUN, which enables the ring. The load stays on, so TRIP is held low while RBL is high, and the comparator draws current only from its threshold until the next precharge. The pfet is twice the width of the earlier 0.84/0.15 um, which raises the threshold by 14.3 mV at tt and lowers its sigma from 16.1 to 12.1 mV (section 4).

Each ring stage pulls down through one unit stack and up through a pfet of 2.00/0.15 um that mirrors one unit stack from a reference (a diode pfet of the same size over a unit stack). Its switches are nfet 1.26/0.30 and pfet 1.26/0.15 um, and an nfet of 0.42/0.30 um is added as load on each output. The first stage is a NAND with RUN, so the ring stops with CK high. The reference stays on, so a stopped ring holds CK high through its pull-ups instead of leaving it to leakage. It draws one unit-stack current (1.76 nA at tt) from VDD to FTR at every time outside standby.

The counter has 148 devices. Bit 0 is a static master-slave flip-flop of transmission gates with its own clock inverter, 22 devices, which toggles on the falling edge of CK. START drives a NOR in each of its latch loops and holds the bit at one whatever CK does. Its switches, pfets and clock inverter are those of the earlier counter, so CK carries the same load and the ring keeps its period, and the nfets of its NORs and inverters are 1.00 um long. Bits 1 to 6 are master-slave flip-flops of clocked inverters, 21 devices each, with no loop through a transmission gate. Bit i+1 takes QB of bit i as its clock and Q of bit i as the complement, so it needs no clock inverter and toggles when bit i rises from 0 to 1. While a latch holds, its pull-down is switched in by the clock and its pull-up is a weak pfet of 0.42/0.50 um that the clocked inverter overrides. START pulls the master node low, and a NOR on QB holds the next bit's clock low, so all bits preset at once. The nfets on the latch nodes of bit 1 are 1.00 um long and those of bits 2 to 6 are 0.25 um long. The long nfets spread the edges of the two bits that switch on most ring cycles over several time steps of a converter run, which saves Newton iterations (section 11).

Driven by the ring, D0 follows the fall of CK through half the supply by 3.8 us (D0 rising) and 4.1 us (D0 falling) at ss, against 2.9 us for the earlier counter and under half of the half period of 9.25 us (run K). The counter bench (benches/counter.sp, 50 ns edges, a read in the middle of each 60 us period) reads every code right at tt, ss and ff (run F). There a ripple through all seven bits takes 7.7 to 8.7 us at tt and 22.5 to 23.2 us at ss, read on the bench's grid of 1.5 us.

## 3 Ring period

The ring period is measured on the converter bench over ten cycles of count 0 (run A). The same converter with two unit stacks and two mirror pfets in each ring stage, all else equal, was run beside it at each corner to see how much of the period the starving current sets (run E, on the converter with the earlier counter before it reached its final sizes). The results are given in the following table.

| Corner | Unit stack (nA) | Ring period, run A (us) | Run E, one stack (us) | Run E, two stacks (us) | Share set by the stacks |
|---|---|---|---|---|---|
| tt | 1.760 | 9.65 | 9.42 | 6.50 | 62% |
| ss | 1.002 | 18.50 | 18.01 | 12.56 | 60% |
| ff | 3.057 | 5.06 | 4.97 | 3.41 | 63% |

The share is 2 (T1 - T2) / T1 for a period T = a + b / n of n stacks a stage. The rest of the period is set by the switches while their gates pass through the middle of the supply, which the unit stacks do not track. The product of period and stack current is 17.0 (tt), 18.5 (ss) and 15.5 (ff) fC, and the gain read from the codes moves by -8% at ss and +8% at ff. At 0.4 V a gate edge lasts hundreds of nanoseconds, and CK falls from 90% to 10% of the supply in 2.28 us at tt (run K). A probe ring with switches twice as wide (run E, without the counter) ran at 12.4 us at tt with about the same ratios between corners (1.90 at ss and 0.53 at ff, against 1.92 and 0.53), so the design keeps the faster ring.

## 4 Operating point

The ramp is chosen from the RBL capacitance and the ring period at tt. The gain in codes per count is the charge that one count takes from RBL over the charge that the ramp takes in one ring period,

    g = C_RBL * dV_count / (I_ramp * T_ring)

which is 1.5 pF * 15 mV / (0.6269 nA * 9.65 us) = 3.72 codes per count at tt, against 3.75 from the codes of run A. The values are given in the following table.

| Figure | Value | Reason |
|---|---|---|
| RBL capacitance | 1.5 pF | chosen by the replica window of the column, measured on the pattern bench at tt between 0.4 and 0.16 V |
| Ramp | three parallel strings of eight unit stacks in series, 0.358 of a unit | a ratio that holds within 1% over the corners, with about a fifth of the sigma of one stack |
| Drop per count | 15 mV | the count-16 level at 0.16 V keeps every read stack above 0.15 V |
| Full-scale drop (count 16) | 0.24 V | 16 counts of 15 mV |
| Charge per count | 22.5 fC | C_RBL times the drop per count |
| Window at the cell current of tt, ss, ff | 12.8, 22.5, 7.36 us | the charge per count over one unit-stack current |
| Window in ring periods | 1.34 (tt), 1.22 (ss), 1.46 (ff) | g times the ramp fraction |
| Comparator pfet | 1.68/0.15 um | the widest pfet whose threshold at ff stays clear of the count-16 level (run H) |
| Pedestal at tt | 16 codes | the threshold moves up by 40.9 mV from tt to ff, which costs 9 codes, and the worst of 40 samples lies 8.8 codes below the mean |

The pedestal is defined as the preset less the code of count 16, which is the number of ring cycles counted at count 16 with the ring's start-up included. Its mean over the 40 samples of run D is 16.8 codes with a sigma of 3.5 codes, against 20.7 and 4.6 codes with the pfet of 0.84/0.15 um, and its least value stays at 8 codes. The comparator pfets tried are given in the following table.

| Pfet width (um) | Threshold at tt, ss, ff (mV) | Pedestal at tt, ss, ff (codes) |
|---|---|---|
| 0.84 (earlier) | 97.6, 67.6, 133.1 | 19, 25, 12 |
| 1.26 | 104.5, 72.5, 142.8 | 18, 24, 10 |
| 1.68 | 111.8, 77.0, 152.7 | 16, 23, 7 |
| 2.10 | 118.9, 81.9, 161.7 | 14, 21, none |
| 2.52 | 125.4, 86.7, 169.9 | 12, 20, none |

The row of 0.84 um comes from the runs of 2026-12-24 with the earlier counter and that of 1.68 um from run A. The other rows come from run H, made with the counter of clocked inverters in every bit (section 11), whose ring period lies within 0.4% of the chosen counter's. At 2.10 and 2.52 um the ff threshold lies above the count-16 level of 160 mV, so the comparator has tripped before the ramp starts and count 16 gives no trip. At 1.68 um the ff threshold lies 7.3 mV below that level. A pedestal of 13 to 15 codes at tt would need a threshold that moves less between tt and ff than a pfet against an nfet stack does (section 8). Count 0 reads 51 (tt), 49 (ss) and 55 (ff), and 39 in the lowest of the 40 samples, which uses 88 of the counter's 127 codes.

In the array, RBL carries a load of 14 pfets of 4/4 um in accumulation beside the read stacks and the precharge. The window of 7.36 us at ff gives the RWL edge scatter a bound of 147 ns (2% of it).

## 5 Figures at the corners

The figures of the converter bench at each corner (run A) and the counter bench (run F) are given in the following table. The comparator threshold comes from a copy of the comparator in the bench whose input is ramped at 0.25 mV/us, about 0.6 of the converter's ramp of 0.42 mV/us at tt. The crowbar current is the supply current of that copy at its threshold, and the delay runs from RBL crossing the threshold to TRIP crossing half the supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| code_0, code_8, code_16 | 51, 81, 111 | 49, 77, 104 | 55, 87, 120 |
| gain_codes (codes per count) | 3.7500 | 3.4375 | 4.0625 |
| pedestal_codes | 16 | 23 | 7 |
| ring_period_ns | 9653 | 18502 | 5060 |
| Ramp current (nA) | 0.6269 | 0.3548 | 1.0964 |
| Comparator threshold (mV) | 111.8 | 77.0 | 152.7 |
| comparator_mv, RBL at the trip of count 0 (mV) | 111.7 | 76.9 | 152.5 |
| Comparator delay at counts 0, 8, 16 (ns) | 339, 340, 388 | 423, 367, 478 | 205, 178, 205 |
| delay_spread_counts | 0.0013 | 0.0018 | 0.0013 |
| Crowbar current at the threshold (nA) | 1.70 | 0.97 | 2.96 |
| conversion_us at count 0 | 700 | 1390 | 345 |
| counter_errors over 128 clocks (run F) | 0 | 0 | 0 |

Every converter row holds with margin: the gain lies within 2.5 to 5, the pedestal is at least 2 codes, the delay spread is under 0.1 count and the counter reads every code right. The delays scatter by up to 158 ns between counts (ss, run C), which is within the largest step of the transient near the trip, and that is under 0.003 count.

## 6 All 17 counts

Run C converts every count from 0 to 16 at each corner. The codes and the figures of benches/converter.tcl are given in the following table.

| Corner | Codes of counts 16 down to 0 | converter_inl_lsb | converter_dnl_lsb |
|---|---|---|---|
| tt | 111 107 104 100 96 92 89 85 81 77 74 70 66 63 59 55 51 | 0.200 | 0.200 |
| ss | 104 101 98 94 91 87 84 80 77 73 70 67 63 60 56 53 49 | 0.255 | 0.164 |
| ff | 120 116 112 108 103 99 95 91 87 83 79 75 71 67 63 59 55 | 0.185 | 0.231 |

The converter alone is within quantisation of a straight line at every corner. The delay spread over the 17 counts is 0.0026 count at most.

## 7 Spread over 40 samples

Run D converts counts 0, 8 and 16 in 40 samples at tt. The spread is given in the following table.

| Figure | Least | Largest | Mean | Sigma |
|---|---|---|---|---|
| gain_codes | 2.875 | 4.188 | 3.67 | 8.0% |
| pedestal_codes | 8 | 24 | 16.8 | 3.50 |
| comparator_mv | 84.7 | 143.5 | 107.6 | 12.1 mV |
| delay_spread_counts | 0.0001 | 0.0025 | | |
| ring_period_ns | 8665 | 12544 | 9927 | 8.4% |
| Ramp current (nA) | 0.6075 | 0.6454 | 0.6244 | 1.6% |
| conversion_us at count 0 | 636 | 781 | 713 | 31.4 us |

The gain spread is the ring's. The ramp spreads by 1.6%, and the product of ramp current and ring period by 8.4%. The least gain, 2.875 codes per count in sample 11, is 0.375 above the lower bound, as with the earlier counter and comparator, since the counter keeps the ring's load. A probe of 20 draws of the ring alone (run E) with the mirror pfets widened to 8.0/0.15 um read a period sigma of 5.1% against 6.4% for the ring as drawn. Twenty draws do not separate two sigmas this close, so the ring was left as it is. The comparator's threshold sigma of 12.1 mV comes from its pfet of 1.68/0.15 um, and it moves only the pedestal. The least pedestal, 8 codes in sample 21, comes with the highest threshold of the draw (143.5 mV). In a sample the bench's copy of the comparator carries mismatch of its own, so each delay is taken from the copy's threshold. Only the spread of the three delays of one sample is meaningful, and that stays under 0.0026 count.

## 8 Crossings

Run B converts at the crossings. The n and p strengths of each process section are given below as the current of one unit stack and of a pfet of 0.84/0.15 um, half the comparator's, at |Vgs| = |Vds| = 0.4 V (run E).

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
| ss_low_rc | as ss (gain 3.4375, pedestal 23), because the schematic has no wiring for the R and C corners to act on |
| ff_high_rc | as ff (gain 4.0625, pedestal 7), for the same reason |
| sf | the comparator never trips: its pfet carries less than one unit stack even with RBL at VSS, and the ring runs until the end of the transient (93 at every count) |
| fs | the comparator has tripped before the ramp starts, its threshold lying above the count-16 level of 0.16 V, so the ring never runs and count 16 reads the preset |
| ss_cold | the comparator never trips and count 16 counts one ring cycle in its 600 us, after which counts 8 and 0 abort with a timestep too small, because their stop times rest on the trip of count 16 |
| ff_hot | the comparator has tripped before the ramp starts, as at fs (RBL at the trip of count 0 is 321 mV), and count 16 reads the preset |

The crossings that the specification allows hold. The skewed sections and the designer's extremes of temperature do not, because the threshold of a pfet against an nfet stack moves by n Vt ln of the ratio of their strengths, which changes by a factor of 12 each way between tt and sf or fs. A threshold that must lie between 0 V and the count-16 level cannot take that. These four cases stand in signoff/pending as euclase:crossings:converter.

## 9 Integration settings

The converter bench uses ngspice's default trapezoidal integration, with the largest step at 0.4 us for count 16 and a twentieth of the ring period measured there for the other counts. A run with gear integration, chgtol at 1e-18 C, reltol at 1e-4 and a step ten times smaller gave the same codes at tt (on the converter with one ramp string and an RBL of 450 fF) and codes within one at ff, and ring periods 0.56% (tt) and 0.54% (ff) below those of the bench (run E, with the earlier counter). Gear with chgtol at 1e-18 C alone gave ring periods 0.5% longer than trapezoidal integration and ran 7% (tt) and 20% (ff) slower.

With the default integration and chgtol (run I), the counter reads 113, 0 and 33 codes wrong at tt, ss and ff with the counter bench's earlier largest step of 3 us, a twentieth of its 60 us period, and every code right at all three corners with the largest step of the converter bench. CK edges of 2.3 us, as slow as the ring's, do not help (65 and 105 codes wrong at tt and ff), so the wrong codes do not come from the bench's 50 ns edges. The earlier counter reads 0, 0 and 49 codes wrong with that step (run I). A step of 3 us is longer than the ripple through a bit, and the default chgtol of 1e-14 C lies far above the charge of a counter node of a few fF at 0.4 V, so no truncation error shortens that step. Every deck that converts with the default integration must therefore keep its largest step near a twentieth of the ring period or below.

The column deck runs with the default integration and a largest step of 0.5 us, a nineteenth of the ring period at tt and a tenth at ff. The counter bench therefore runs with the same integration and step, and it reads every code right at tt, ss and ff (run N, `signoff sim signoff/cim_column.toml counter --corner tt,ss,ff --samples 0 -j 2` on 2026-12-25, first on a copy with that step and then on the committed bench). Its earlier setting, gear with chgtol at 1e-18 C, is now the reference of the next paragraph. The converter, counter and column benches take reference=1, which runs gear integration with chgtol at 1e-18 C and a tenth of the bench's largest step (`make column-reference`).

## 10 Open points

When RUN falls in the short span in which the first ring stage is already falling, the NAND is stopped in the middle of an edge and can send a short pulse on CK. In a probe of the earlier counter that dropped CONV while the ring ran, the last CK pulse of about 0.55 us was counted at ff and not at tt. No code of runs A, C, D and F was wrong or out of order, but a pulse of a length between those two could leave bit 0 half-toggled. Latching RUN on the low phase of CK would stop the ring only on a whole cycle. In the 40 samples of the column deck at tt (results/cim_column.md, section 6) every code of the 760 conversions is in order and every step between counts lies between 2 and 5 codes, so no such pulse left a wrong code there. Samples at ss and ff were not run, and the latch was not added.

The counter still sets most of the cost of a conversion, and with the default integration it needs a largest step near a twentieth of the ring period (sections 9 and 11).

## 11 Counter simulation cost

With the default options, ngspice steps through a conversion at about a twentieth of the ring period, and the counter's nodes, a few fF each, never limit that step. Each counter edge of tens of ns inside one step costs Newton iterations, and every iteration evaluates every device. Without the counter, the converter bench ran at about 0.011 s a ring cycle with 3.3 iterations a time point (2026-12-24). Probes of the counters alone (run K) showed that the iterations fall when the nodes that switch on most ring cycles get slower edges, that 5 fF on every node of the earlier counter cut its extra iterations by more than half, and that a sharp clock buffer costs more than it saves.

The counters tried are given in the following table. Seconds per ring cycle are the wall time less 3.5 s of model load over the ring cycles counted at counts 0, 8 and 16, from runs A and G, which ran one at a time on core 4 while other jobs shared the machine. The figures in brackets come from run M, which repeated two of them at a lower load, so the wall times carry a scatter of tens of percent. Iterations per ring cycle come from the converter bench at tt with `rusage` (run K) and do not depend on the load. The chosen counter runs with the comparator of section 2, the others with the pfet of 0.84/0.15 um, which counts more cycles.

| Counter | Devices | s per ring cycle, tt | s per ring cycle, ff | Ring cycles, tt and ff | Iterations per ring cycle, tt | Codes of counts 16, 8, 0 at tt | Counter bench errors at tt, gear and default integration |
|---|---|---|---|---|---|---|---|
| earlier, transmission gates | 154 | 0.192 (0.132) | 0.182 (0.153) | 147, 134 | 279 | 108, 78, 48 | 0, 0 |
| clocked inverters, weak keepers, nfets 0.25 um | 124 | 0.141 | 0.136 | 159, 143 | 261 | 106, 74, 42 | 129, 129 |
| clocked inverters with clocked feedback | 160 | 0.148 | 0.185 | 153, 138 | 299 | 107, 76, 45 | 0, 96 |
| clocked inverters in every bit, nfets 1.00 um in bits 0 and 1 | 151 | 0.096 | 0.095 | 147, 134 | 187 | 108, 78, 48 | 0, 113 |
| chosen: transmission gates in bit 0, clocked inverters above | 148 | 0.097 (0.117) | 0.110 (0.099) | 138, 119 | 211 | 111, 81, 51 | 0, 113 |

The counter bench figures with the default integration use the bench's largest step of 3 us (section 9). The counter of weak keepers presets bit 0 with CK high only through a pull-up of about 3 pA, so in the counter bench, whose START rises only after the operating point, bit 0 is not preset and every code reads one off. The counters of clocked inverters with clocked feedback and with weak keepers speed up the ring by 3% and 7%, because they load CK less, which raises the gain and the cycles counted.

The counter of clocked inverters in every bit took the fewest iterations, but it lost counts in 7 of the 40 samples of run L. Its bit 0 had the slave pull-down switched by CKB, whose inverter changes state only near the rails of the slow CK, and in a sample with a short low phase of CK, D0 did not fall within it. Four of those samples, re-run with the chosen counter, give the codes of the earlier counter (run L). The chosen counter therefore keeps the transmission-gate flip-flop for bit 0 and uses clocked inverters above it. It takes 24% fewer iterations a ring cycle than the earlier counter and 6 fewer devices. At the 0.097 to 0.117 s a ring cycle of runs A and M, 850 ring cycles at tt take 82 to 100 s of the converter alone, above the 56 s planned for one column run at tt with the array. The counter still sets most of the cost, and a further cut needs a bit 0 of fewer switching nodes that holds over the samples.
