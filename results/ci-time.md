# CI time

The time below is that of `bash .ci/run` on a fresh clone of main, with the change that adds the sizing engine's characterisation and fits. The run ended green with SIGNOFF OPEN.

| Item | Value |
|---|---|
| Wall time of .ci/run | 118 s |
| Cores | 8 |
| pytest | 58 s, 108 cases |
| spec check of `signoff run` (43 cell_static runs) | 37 s |
| faults check of `signoff run` | 14 s |

A cell_static run takes about 9 to 10 s on one core, of which about 4 s is the model load. That is above the 8 s per run of the plan's budget, so the 43 runs would take about 3.5 minutes on two cores against 3 minutes.

The engine's tests run one characterisation deck at tt (784 devices, one DC sweep of 51 points) in 11 s on one core, timed by `pytest --durations` on the test file. The full characterisation of tt, ss and ff took 34 s on one core in the benchmark of the characterisation report, and it runs outside CI.
