# Run budget

The sample is dfxtp_4 at tt under the hand-over criterion (pushout 10%), built twice: on the plain netlist (configuration `baseline`, the drift baseline) and on the C-only extraction of the kit layout (configuration `extracted_c`, the hand-over set). Each build is the whole file: four 7×7 delay tables, four 3×3 constraint tables and the capacitance of both inputs.

## Measured

We measured with `taskset -c 6,7 make sample WORKERS=2` in a fresh clone of commit ec997fc, with an empty HOME and an empty build/cache, while other simulations ran on the remaining six cores of the machine.

| Item | baseline | extracted_c |
| --- | --- | --- |
| Trials simulated | 543 | 538 |
| Delay trials (one a grid point, Q rising and falling in one run) | 49 | 49 |
| Constraint trials (36 searches, each with its relaxed reference) | 490 | 485 |
| Capacitance trials | 4 | 4 |
| Pool time on 2 workers | 50.6 s | 59.8 s |

The whole `make sample` took 119 s of wall time, including the Magic extraction, four session loads (about 4.5 s each) and the kit gate, Liberty and merge steps. A constraint point costs 13.5 trials on average, reference included. The first point of a row starts from the spec's bracket of -0.4 to 0.8 ns, and the two after it from a 40 ps bracket around the extrapolated value.

## Limits in the spec

| Limit | Value |
| --- | --- |
| Trials a cell and configuration | 6000 |
| Halvings of a confirmed bracket | 24 |
| Widenings of a bracket | 8 |
| Session restarts a run | 3 |

A search can never run more than 8 widenings, 24 halvings and the two ends of its bracket, so every table is bounded by count. A run whose total count exceeds the trial limit fails after its last trial and writes no result.
