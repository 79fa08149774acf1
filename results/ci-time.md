# CI time

The time below is that of `bash .ci/run` on a fresh clone of main, with the change that adds the half-select bench and its write path, the butterfly plot, the split leakage figures and the window reading of weight_zero_share. The run was held to two cores with `taskset -c 0,1` (`nproc` read 2), and it ended green with SIGNOFF OPEN. Other work of the session ran on the remaining cores at the same time.

| Item | Value |
|---|---|
| Wall time of .ci/run | 549 s |
| Cores | 2 |
| pytest | 134 s, 237 passed, 3 listed misses and 1 listed miss that passed |
| spec check of `signoff run` (43 cell_static and 43 half_select runs) | 357 s |
| faults check of `signoff run` (4 faults) | 29 s |

A cell_static run takes 6 to 10 s on one core, of which about 4 s is the model load. The deck of the butterfly change took 6.3 s at tt, timed alone three times, about 0.1 s more than before.

A half_select run takes about 10 s on one core (9.4 s of ngspice at tt on the extracted cell, timed alone with `taskset`, and 0.5 s of benches/half_select.tcl), against 20 s per run in the budget table. Its 43 runs add about 7 minutes of one core to the spec check.

The engine's sizing runs in `make` and again in one pytest case (about 18 s each on one core). The accuracy comparison, the characterisation, the DRV knobs, the crossings and the wiring bounds run outside CI.
