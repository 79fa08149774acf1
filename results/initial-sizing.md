# Initial sizing of bitcell9t

The cell was sized by a sweep of the cell_static bench on candidate sizes, each run at tt, ss and ff and in 40 mismatch samples at tt (seeds 1 to 40). All runs are at 0.4 V and 27 C on the schematic, with the kit's combined models. The figures below come from the run `tclsh sizing/sweep.tcl -samples 40 -jobs 8 -out build/sweep -report results/initial-sizing.md -candidates {A {} C {pullup_l 0.40} E {pullup_l 0.35} F {pullup_l 0.35 write_w 1.26} G {write_w 1.26} H {pullup_l 0.40 write_w 1.26} I {pullup_l 0.40 write_w 1.26 read_w 1.68} J {pullup_l 0.40 write_w 1.26 read_l 0.50}}` of 2026-12-23.

## 1 Candidates

The candidates differ in the knobs of the sizing script. Widths and lengths are in um.

| Candidate | pullup_w | pullup_l | pulldown_l | pulldown_w | write_w | write_l | read_w | read_l |
|---|---|---|---|---|---|---|---|---|
| A | 0.42 | 0.30 | 1.00 | 0.42 | 0.84 | 0.30 | 1.26 | 1.00 |
| C | 0.42 | 0.40 | 1.00 | 0.42 | 0.84 | 0.30 | 1.26 | 1.00 |
| E | 0.42 | 0.35 | 1.00 | 0.42 | 0.84 | 0.30 | 1.26 | 1.00 |
| F | 0.42 | 0.35 | 1.00 | 0.42 | 1.26 | 0.30 | 1.26 | 1.00 |
| G | 0.42 | 0.30 | 1.00 | 0.42 | 1.26 | 0.30 | 1.26 | 1.00 |
| H | 0.42 | 0.40 | 1.00 | 0.42 | 1.26 | 0.30 | 1.26 | 1.00 |
| I | 0.42 | 0.40 | 1.00 | 0.42 | 1.26 | 0.30 | 1.68 | 1.00 |
| J | 0.42 | 0.40 | 1.00 | 0.42 | 1.26 | 0.30 | 1.26 | 0.50 |

## 2 Corners

Each corner figure is one run of the bench.

| Candidate | Corner | HSNM (mV) | Write margin (mV) | Read current (nA) | Leakage (nA) | DRV (mV) |
|---|---|---|---|---|---|---|
| A | tt | 150.5 | 83.5 | 1.760 | 0.0031 | 136 |
| A | ss | 142.7 | 81.5 | 1.002 | 0.0030 | 168 |
| A | ff | 155.4 | 84.4 | 3.057 | 0.0032 | 109 |
| C | tt | 113.4 | 138.3 | 1.760 | 0.0031 | 207 |
| C | ss | 108.3 | 130.3 | 1.002 | 0.0030 | 228 |
| C | ff | 116.8 | 143.9 | 3.057 | 0.0032 | 192 |
| E | tt | 131.2 | 112.0 | 1.760 | 0.0031 | 177 |
| E | ss | 124.5 | 108.0 | 1.002 | 0.0030 | 201 |
| E | ff | 135.8 | 115.9 | 3.057 | 0.0032 | 157 |
| F | tt | 131.2 | 121.9 | 1.760 | 0.0031 | 177 |
| F | ss | 124.4 | 117.9 | 1.002 | 0.0030 | 201 |
| F | ff | 135.8 | 122.2 | 3.057 | 0.0032 | 160 |
| G | tt | 150.5 | 91.9 | 1.760 | 0.0031 | 139 |
| G | ss | 142.6 | 92.5 | 1.002 | 0.0030 | 168 |
| G | ff | 155.4 | 91.5 | 3.057 | 0.0033 | 112 |
| H | tt | 113.3 | 147.9 | 1.760 | 0.0031 | 210 |
| H | ss | 108.2 | 141.9 | 1.002 | 0.0030 | 228 |
| H | ff | 116.7 | 151.9 | 3.057 | 0.0032 | 195 |
| I | tt | 113.3 | 147.9 | 2.378 | 0.0031 | 210 |
| I | ss | 108.2 | 140.3 | 1.414 | 0.0030 | 228 |
| I | ff | 116.7 | 150.0 | 3.967 | 0.0032 | 195 |
| J | tt | 113.3 | 148.2 | 1.697 | 0.0031 | 210 |
| J | ss | 108.2 | 141.9 | 0.968 | 0.0031 | 228 |
| J | ff | 116.7 | 150.3 | 2.944 | 0.0033 | 195 |

## 3 Mismatch

The mismatch figures are the mean, the sample sigma and the mean less three sigma over the samples at tt, with the cell-current sigma as a share of its mean.

| Candidate | HSNM mean (mV) | HSNM sigma (mV) | HSNM mean - 3 sigma (mV) | Write margin mean (mV) | Write margin sigma (mV) | Write margin mean - 3 sigma (mV) | Read current sigma/mean (%) | Largest leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| A | 140.6 | 5.6 | 123.8 | 76.7 | 16.4 | 27.5 | 7.4 | 0.0032 |
| C | 103.3 | 6.1 | 85.0 | 132.6 | 16.7 | 82.5 | 7.4 | 0.0032 |
| E | 120.9 | 6.1 | 102.5 | 106.7 | 16.4 | 57.5 | 7.4 | 0.0032 |
| F | 120.9 | 6.1 | 102.5 | 116.7 | 14.0 | 74.6 | 7.4 | 0.0032 |
| G | 140.5 | 5.6 | 123.7 | 87.2 | 13.9 | 45.7 | 7.4 | 0.0032 |
| H | 103.3 | 6.1 | 84.9 | 142.4 | 14.2 | 99.6 | 7.4 | 0.0032 |
| I | 103.3 | 6.1 | 84.9 | 142.3 | 14.3 | 99.6 | 6.0 | 0.0032 |
| J | 103.3 | 6.1 | 84.9 | 143.0 | 14.2 | 100.5 | 10.7 | 0.0032 |
