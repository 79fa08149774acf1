# CI time

The time below is that of `bash .ci/run` on a fresh clone of main, with the change that sizes bitcell9t for write settling (the write-settling transient of cell_static, the capacitance section of the characterisation, the settling prediction of the engine and the re-sized cell). The run was held to two cores with `taskset -c 0,1` (`nproc` read 8), and it ended green with SIGNOFF OPEN. Other work of the session ran on the remaining cores at the same time.

| Item | Value |
|---|---|
| Wall time of .ci/run | 749 s |
| Cores | 2 |
| pytest | 202 s, 294 passed, 4 listed misses and 1 listed miss that passed |
| spec check of `signoff run` (43 cell_static and 43 half_select runs) | 474 s |
| faults check of `signoff run` (4 faults) | 39 s |

A cell_static run of the extracted cell at tt took 15.9 and 18.5 s on one core with the new deck, timed alone twice with `taskset`, against 11.2 and 14.5 s for the deck before this change on the same cell. The write-settling transient therefore adds about 4 s a run. The deck before this change took 6.3 s on the earlier cell, so the larger cell costs about 5 s of the rest. `signoff sim signoff/cim_column.toml cell_static --corner tt --samples 0` took 13.6 and 16.0 s, extraction and the post script included. A run is now about twice the 8 s of the budget table, so the 43 cell_static runs take about 5.5 minutes of the two cores against the 3 minutes of that table, which widens the planned overrun of the two-core total by about 2.5 minutes.

The characterisation deck of one corner now drives 1820 devices in its sweep and 390 in its capacitance transient, and took 66 s at tt on one core, against about 11 s before. It runs once in pytest. The engine's sizing took 31 s on one core and runs in `make` and again in one pytest case.

A half_select run took about 10 s on one core when it was last timed alone, against 20 s per run in the budget table, and was not timed again here. The accuracy comparison, the characterisation, the DRV knobs, the crossings and the wiring bounds run outside CI.
