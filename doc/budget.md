# Run budget

The sample is dfxtp_4 at tt under the hand-over criterion (pushout 10%), built twice: on the plain netlist (configuration `baseline`, the drift baseline) and on the C-only extraction of the kit layout (configuration `extracted_c`, the hand-over set). Each build is the whole file: four 7×7 delay tables, four 3×3 constraint tables and the capacitance of both inputs.

## Measured

We measured with `taskset -c 0,1 bash .ci/run` (so `make sample WORKERS=2`) in a fresh clone of commit b99cdcb, with an empty HOME and an empty build/cache, while the other six cores of the machine were mostly idle.

| Item | baseline | extracted_c |
| --- | --- | --- |
| Trials simulated | 548 | 548 |
| Drive probes (0.5 fF in one trial, 0.54658 pF in four, the lead doubled from 1 to 8 ns) | 5 | 5 |
| Delay trials (one a grid point, Q rising and falling in one run) | 49 | 49 |
| Constraint trials (36 searches, each with its relaxed reference) | 490 | 490 |
| Capacitance trials | 4 | 4 |
| Pool time on 2 workers | 44.0 s | 50.5 s |

The whole `make sample` took 100 s of wall time, including the Magic extraction, the session loads (about 4.5 s each, once a worker and run) and the kit gate, Liberty and merge steps. The whole .ci/run took 212 s, of which the unit and flow tests took 83 s. A constraint point costs 13.6 trials on average, reference included. The first point of a row starts from the spec's bracket of -0.4 to 0.8 ns, and the two after it from a 40 ps bracket around the extrapolated value. Delay trials at the largest load now last 23 to 31 ns (4 to 11 ns at the smallest), because the lead and window follow the probed settling time (4.9 ns at 0.54658 pF).

## Limits in the spec

| Limit | Value |
| --- | --- |
| Trials a cell and configuration | 6000 |
| Halvings of a confirmed bracket | 24 |
| Widenings of a bracket | 8 |
| Session restarts a run | 3 |

A search can never run more than 8 widenings, 24 halvings and the two ends of its bracket, so every table is bounded by count. A run whose total count exceeds the trial limit fails after its last trial and writes no result.
