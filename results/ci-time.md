# CI time

The time below is that of `bash .ci/run` on a fresh clone of main at 7a5dbd5, with the column schematic, the column deck outside CI and the counter of clocked inverters. The run was held to two cores with `taskset -c 0,1` (`nproc` read 8), with an empty HOME, on 2026-12-25, with no other run on the machine.

| Item | Value |
|---|---|
| Wall time of .ci/run | 3118 s |
| Cores | 2 |
| pytest | 438 s, 735 passed, 5 listed misses and 1 listed miss that passed |
| spec check of `signoff run` (43 cell_static, 43 half_select, 43 pattern, 3 standby_wake, 3 converter and 3 counter runs) | 2095 s |
| faults check of `signoff run` (9 faults) | 421 s |

The run ended with SIGNOFF OPEN and exit 0, in 52 of the 60 minutes that CI may take. A run of the same benches at cc1fe1c took 3704 s on two cores while six column-deck runs (about 700 MB each) held the other six cores, with the pattern runs at 94 s against 73 s, so the load of the machine moves this figure by a sixth. The counter bench now takes a largest step of 0.5 us (33, 31 and 55 s at tt, ss and ff in that run, against 26.5, 23.4 and 32.6 s before). The run before this change took 2771 s (pytest 383 s, spec 1891 s, faults 363 s).

The same benches at 2842eea, which changed documents alone, took 6156 s in the same way on the machine of a later session of 2026-12-25 (pytest 620 s, spec 4387 s, faults 899 s, SIGNOFF OPEN and exit 0), 43 minutes past the 60 of CI. On that machine a pattern run at tt took 146 s alone on one core (`taskset -c 4 signoff sim signoff/cim_column.toml pattern --corner tt --samples 0 -j 1`) against 73 s before, so it ran ngspice at half the speed. The landing check of d704500 reported 1351 s. The time of CI therefore depends on the machine by a factor of more than four, and only the run of the first paragraph was made on an idle machine of known speed.

## 1 Array benches

Each array bench was timed in the CI run at cc1fe1c from the files of each run, two runs of one thread at once on two cores, with six column-deck runs on the other cores. The times include the model load and the post script. The budget table allows 20 s a pattern run and 30 s a standby_wake run.

| Bench | tt | ss | ff | 40 samples at tt | Simulated time at tt |
|---|---|---|---|---|---|
| pattern (18 writes, 37 reads, 17 front-end windows and ramps) | 91 s | 139 s | 108 s | total of 43 runs 4036 s | 4.3 ms |
| standby_wake (4 writes, 3 reads, 200 us of standby) | 9 s | 13 s | 10 s | | 0.7 ms |

In the CI run of the replica window change, with lighter work beside it, a pattern run took 62, 82 and 69 s at tt, ss and ff and 63 to 84 s over the samples. Alone on one core (`signoff sim signoff/cim_column.toml pattern --corner tt --samples 0 -j 1`, 2026-12-25) a tt run took 73 s, of which ngspice reported 80 s of analysis in a second run with `rusage`: 11879 time points, 46416 Newton iterations and 3463 equations. 667 distinct times of its piecewise-linear sources each set a breakpoint, after which ngspice restarts at a tenth of the step.

## 2 Converter and counter benches

In the CI run at cc1fe1c the converter took 25, 15 and 18 s and the counter 33, 31 and 55 s at tt, ss and ff. Alone on one core with the earlier counter (2026-12-24) the converter took 18.9, 19.2 and 24.3 s and the counter 26.5, 23.4 and 32.6 s. The counters tried and their cost a ring cycle are in results/cim_converter.md, section 11.

## 3 Column deck

The column deck (benches/linearity.sp) writes, reads the pattern, converts counts 0 to 16 and two counts 0 with weights zero, in one transient of about 13 ms at tt. Its runs were timed from the files of each run of `make column-corners` and `make column-spread`, six runs of one thread at once on six cores of the eight, on 2026-12-25. The times include the model load and the post script.

| Run | Earlier counter, alone or three at once | Chosen counter, six at once |
|---|---|---|
| tt | 1115 s | 1170 s |
| ss | 1428 s | 1115 s |
| ff | more than 1800 s (stopped at the 30 minute time-out) | 1711 s, and 910 s with the step of 0.25 us that the deck now takes at ff, on one core beside six other column-deck runs |
| 40 samples at tt | | 731 to 1382 s, mean 993 s |

A column-deck run at tt is 20 times the 56 s that the plan holds it to, and its 43 runs would take about 7 hours of CI on two cores, so the column deck runs outside CI (signoff/column.toml). The cost comes from the array and not from the counter alone. Probes of the column at tt on one core (2026-12-25, ngspice with `rusage` on a deck of counts 0 and 16) gave 3.4 ms of analysis a Newton iteration with 4825 equations in the matrix and 10.6 Newton iterations a time point with the earlier counter, against about 0.5 ms an iteration for the converter bench (0.132 s and 279 iterations a ring cycle, results/cim_converter.md, section 11). The same column without its counter, and with device bypass, still took 0.135 s a ring cycle, against 0.011 s for the converter alone without a counter, so a counter that cost nothing would leave more than 130 s of conversion in a run. Device bypass (`option bypass=1`) made the deck 1.6 times faster, but it moved the held drop of a row by up to 1.8 mV and the gain from 3.81 to 4.13 codes per count at tt, so the deck does not use it. A trace of only the needed vectors and the sparse solver gave no gain. The subcircuit and parameter expansion of the column takes 11 to 21 s of each run.

The levers left are fewer ring cycles (a gain nearer 2.5, whose least sample leaves little room, and a pedestal nearer two codes), a smaller matrix during the conversions, and a column deck that converts in CI only at the corners, which the locked 40-sample rows inl_mc and monotonic_mc do not allow.

## 4 Other items

A cell_static run of the extracted cell at tt took 15.9 and 18.5 s on one core when it was last timed alone, against 8 s in the budget table, and a half_select run about 10 s. In the CI run at cc1fe1c a cell_static run took 10 to 21 s and a half_select run 7 to 10 s. The characterisation of one corner took 66 s at tt on one core and runs once in pytest. One on-demand deck takes about 4 s a corner, nearly all of it the model load, and the engine's sizing took 143 s from an empty cache with one ngspice run at a time (results/characterisation.md, section 6). The accuracy comparison, the characterisation, the DRV knobs, the crossings, the wiring bounds, the converter's corners, crossings, full-count and spread runs, the array's corner, crossing, spread, time-step and mismatch-draw runs, and the column deck's corners, spread and reference runs run outside CI.
