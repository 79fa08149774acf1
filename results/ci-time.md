# CI time

The time below is that of `bash .ci/run` on a fresh clone of main, with the change that adds the engine's mismatch, sizing, prediction and accuracy stages and re-sizes bitcell9t. The run was held to two cores with `taskset -c 0,1` (`nproc` read 2), and it ended green with SIGNOFF OPEN. Other work of the session ran on the remaining cores at the same time.

| Item | Value |
|---|---|
| Wall time of .ci/run | 364 s |
| Cores | 2 |
| pytest | 125 s, 198 passed and 2 listed misses |
| spec check of `signoff run` (43 cell_static runs) | 187 s |
| faults check of `signoff run` | 25 s |

A cell_static run takes about 10 s on one core (10.2 s at tt on the engine's sizes, timed alone), of which about 4 s is the model load. The WWL ramp now lasts 400 ms instead of 40 ms and leaves that time unchanged. The 43 runs take about 3.1 minutes on two cores against 4 minutes in the plan.

A half_select run takes about 10 s on one core (9.4 s of ngspice at tt on the extracted cell, timed alone with `taskset`, and 0.5 s of benches/half_select.tcl), against 20 s per run in the budget table, so its 43 runs add about 7 minutes of one core to the spec check.

The engine's sizing runs in `make` and again in one pytest case (about 18 s each on one core). Its other pytest cases take under 3 s each, and the tt characterisation deck of the engine's tests 11 s. The accuracy comparison (46 cell_static runs) and the full characterisation run outside CI.

The same change ran green in 202 s on 8 cores.
