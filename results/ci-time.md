# CI time

The time below is that of `bash .ci/run` on a fresh clone of main at a723c2c, with the change that sizes the cell on the kit's grid (the engine's `size` characterising on demand the sizes that the fitted tables lack, tests/test_ondemand.py and tests/test_accuracy.py). The run was held to two cores with `taskset -c 0,1` (`nproc` read 8), with an empty HOME, on 2026-12-25. Other work ran on the other six cores at the same time.

| Item | Value |
|---|---|
| Wall time of .ci/run | 2771 s |
| Cores | 2 |
| `make all`, of which `size` from an empty on-demand cache took about 130 s | about 140 s |
| pytest | 383 s, 658 passed, 5 listed misses and 1 listed miss that passed |
| spec check of `signoff run` (43 cell_static, 43 half_select, 43 pattern, 3 standby_wake, 3 converter and 3 counter runs) | 1891 s |
| faults check of `signoff run` (8 faults) | 363 s |

The run ended with SIGNOFF OPEN and exit 0. The on-demand decks of `size` and the sizing that tests/test_predict.py runs again from the cache add about 2 minutes to `make` and 2 minutes to pytest. tests/test_ondemand.py took 49 s alone on two cores. The spec and fault checks ran 201 s and 59 s faster than in the run before, with the same benches and no change to them, so that difference is the machine's load and not the change.

The run before this change took 2799 s (pytest 252 s, spec 2092 s, faults 422 s), and the run before the replica window 1895 s. The total is 46 minutes against the 60 minutes that CI may take. The linearity bench of the budget table is still to come, about 36 minutes on two cores at 43 runs of about 100 s, so the total would pass 60 minutes unless the pattern and front-end reads move into the column's deck, as the budget table plans, and the linearity run comes near its budget (pending row euclase:budget:ci_time).

## 1 Array benches

Each array bench was timed in the CI run of the replica window change (2799 s) from the files of each run, two runs of one thread at once on two cores. The times include the model load and the post script. The budget table allows 20 s a pattern run and 30 s a standby_wake run.

| Bench | tt | ss | ff | 40 samples at tt | Simulated time at tt |
|---|---|---|---|---|---|
| pattern (18 writes, 37 reads, 17 front-end windows and ramps) | 62 s | 82 s | 69 s | 63 to 84 s, mean 73 s | 4.3 ms |
| standby_wake (4 writes, 3 reads, 200 us of standby) | 9 s | 12 s | 9 s | | 0.7 ms |

The pattern run is 3.1 to 4.2 times its budget, and its 43 runs take about 26 minutes of CI on two cores. Before the replica window a pattern run took 35.7, 42.6 and 41.8 s at tt, ss and ff on one core with six such runs at once. The largest time step is 0.5 us. Halving it makes a run at tt about 30% longer and moves the charge per count by up to 0.92% at ff (results/cim_replica.md, section 8).

## 2 Converter and counter benches

Each bench was timed alone with `signoff sim signoff/cim_column.toml BENCH --corner C --samples 0 -j 1`, one corner a core, on 2026-12-24. The times include the model load of about 3.5 s and the post script. The budget table allows 20 s a run for both benches.

| Bench | tt | ss | ff | Ring cycles converted |
|---|---|---|---|---|
| converter (counts 16, 8, 0) | 18.9 s | 19.2 s | 24.3 s | 141, 150, 127 |
| counter (128 bench clocks) | 26.5 s | 23.4 s | 32.6 s | |

The converter bench runs count 16 first for a fixed 600 us, and each later count stops 40 us after the trip that the ramp slope and ring period of count 16 predict, with 25% margin. In direct ngspice runs at tt on one core this form took 22.0 s, against 22.4 to 24.2 s for one transient long enough for count 0 at ss, so the time at rest was not what made the run long. The counter bench keeps gear integration with chgtol at 1e-18 C, which its sharp CK edges need (results/cim_converter.md, section 9), and runs 17 to 63% over its budget. In the CI run of the replica window change, two runs at once on two cores, the converter took 21, 19 and 26 s and the counter 27, 22 and 31 s at tt, ss and ff.

## 3 Seconds per ring cycle and the linearity run

The converter bench with its counter on the schematic runs at (18.9 - 3.5) / 141 = 0.109 s a ring cycle at tt, 0.105 s at ss and 0.164 s at ff, with the largest step a twentieth of the ring period. The counter's 154 devices are most of the work. The same bench without the counter ran in 5.1 s against 23.1 s, at 3.3 Newton iterations a time point against 9.6.

With the pedestal p counted as the preset less the code of count 16 (start-up cycles included), a linearity run of 17 counts takes 17 p + 136 g ring cycles. At the design point (p = 19, g = 3.5 at tt, and p = 11, g = 3.875 at ff) that is 799 cycles at tt and 714 at ff, about 88 s and 117 s of analysis, plus the model load and 17 windows. The run does not fit the 70 s of the budget table. The levers tried were gear integration, trtol = 2, vntol at 1e-5 V and abstol at 1e-11 A, none of which ran faster than the default, and the stop of each count from the measured ring, which saved under 10%. Levers left are a pedestal nearer its least safe value (the ff corner and the comparator's spread of 16.1 mV set it now), a gain nearer 2.5, which the ring's 9.8% spread over 40 samples leaves little room for, and fewer counter devices. At 43 linearity runs of about 100 s the two-core total would be about 36 minutes for that row alone, against its 25 minutes.

## 4 Other items

A cell_static run of the extracted cell at tt took 15.9 and 18.5 s on one core when it was last timed alone, against 8 s in the budget table, and a half_select run about 10 s. In the CI run of the replica window change a cell_static run took 8 to 42 s (mean 14 s over the 40 samples) and a half_select run 6 to 8 s. The characterisation of one corner took 66 s at tt on one core and runs once in pytest. One on-demand deck takes about 4 s a corner, nearly all of it the model load, and the engine's sizing took 143 s from an empty cache with one ngspice run at a time (results/characterisation.md, section 6). The accuracy comparison, the characterisation, the DRV knobs, the crossings, the wiring bounds and the converter's corners, crossings, full-count and spread runs (make converter-corners, converter-linearity and converter-spread) and the array's corner, crossing, spread, time-step and mismatch-draw runs (make array-corners, array-spread, replica-steps and inl-draw) run outside CI.
