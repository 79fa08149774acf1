# CI time

The time below is that of `bash .ci/run` on a fresh clone of main, with the change that adds the bitcell9t, its testbenches and its faults. The run ended green with SIGNOFF OPEN.

| Item | Value |
|---|---|
| Wall time of .ci/run | 89 s |
| Cores | 8 |
| pytest | 26 s, 52 cases |
| spec check of `signoff run` (43 cell_static runs) | 41 s |
| faults check of `signoff run` | 14 s |

A cell_static run takes about 9 to 10 s on one core, of which about 4 s is the model load. That is above the 8 s per run of the plan's budget, so the 43 runs would take about 3.5 minutes on two cores against 3 minutes.
