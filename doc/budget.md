# Run budget

The sample is dfxtp_4 at tt under the hand-over criterion (pushout 10%), built twice: on the plain netlist (configuration `baseline`, the drift baseline) and on the C-only extraction of the kit layout (configuration `extracted_c`, the hand-over set). Each build is the whole file: four 7×7 delay tables on the kit's index, four constraint tables that start on the kit's 3×3 index and are refined at interval midpoints, and the capacitance of both inputs. After each build `vetch verify points` checks every table at its unseen points, one a cell of its final index.

## Trials a search and a table

The figures come from `make sample` at run fingerprint 241bff57 (C-only) and 8b92760a (plain), commit 6a32efe, with an empty build/cache. They are printed by `tests/cases/issue_cases/search_counts.py CONFIG`. A constraint search counts its relaxed reference trial.

| Search | C-only | Plain |
| --- | --- | --- |
| Unseeded (first point of a starting row, bracket -0.4 to 0.8 ns) | 12 at 15.0 trials | 12 at 15.0 trials |
| Seeded along a starting row (40 ps bracket about the extrapolated value) | 24 at 12.9 trials | 24 at 12.9 trials |
| Seeded by interpolation in refinement | 448 at 6.8 trials | 448 at 6.8 trials |
| All seeded searches of the run | 472 at 7.09 trials | 472 at 7.10 trials |
| Unseen points of the gate (seeded by interpolation of the table) | 100 at 6.2 trials | 100 at 6.3 trials |

| Table | C-only: final index, searches, trials | Plain: final index, searches, trials |
| --- | --- | --- |
| D setup_rising rise_constraint | 6×6, 121, 892 | 7×6, 143, 1032 |
| D setup_rising fall_constraint | 6×6, 121, 881 | 7×6, 143, 1023 |
| D hold_rising rise_constraint | 6×6, 121, 894 | 5×6, 99, 756 |
| D hold_rising fall_constraint | 6×6, 121, 861 | 6×5, 99, 722 |
| CLK->Q, four tables from one trial a point | 7×7, 169 trials | 7×7, 169 trials |
| Drive probes | 5 trials | 5 trials |
| Capacitance | 4 trials | 4 trials |
| Whole run | 3706 trials | 3711 trials |
| Unseen-point gate | 651 trials (100 searches, 36 delay trials) | 663 trials |

Before refinement a constraint point cost 13.6 trials on average. The seeded searches now average 7.1 trials, because a refinement bracket is sized to the difference between a biquadratic estimate and the bilinear value (at least 2 ps each side), which leaves three or four halvings to the 0.5 ps resolution.

## Wall time

| Run | 2 workers | 8 workers |
| --- | --- | --- |
| `make sample` (extraction, both builds, kit and unseen-point gates, Liberty, merge), empty cache | 700 s | 233 s |
| Whole .ci/run with an empty HOME | 979 s | not run |

The 8-worker figure comes from a clone of commit 6a32efe on this machine's 8 cores with nothing else running; the pool itself took 84.2 s (plain) and 101.3 s (C-only). The 2-worker figures come from `taskset -c 0,1 bash .ci/run` in a clean clone of the same commit with an empty HOME and nothing else running; its unit and flow tests took 241 s and the pools 277.3 s (plain, 9 of its 3711 trials from the cache) and 310.8 s (C-only). The 45-minute bound on 2 cores leaves about 29 minutes for the cells and steps still to come.

## In-process session against a batch process a trial

`tests/cases/issue_cases/side_by_side.py` runs one unseeded setup search of the plain dfxtp_4 (D rising, clock and data slew 0.5 ns, 15 trials, nothing from the cache) through the worker's in-process session, and then the same 15 trials again, each through its own `ngspice -b` process with the worker's deck, netlist copy and session settings. Q's last crossing of VDD/2 agrees to 0.0004 ps in every trial. Pinned to core 7 (commit 6a32efe, ngspice-45), while a CI run held cores 0 and 1:

| Item | Time |
| --- | --- |
| Search in process (session loaded) | 1.66 s |
| Session load, once a worker | 3.92 s |
| 15 trials through `ngspice -b` | 59.2 s (3.95 s a trial) |
| Ratio, batch against in process | 35.8 |
| Ratio, batch against in process with one session load | 10.6 |

Nearly all of a batch trial goes into reading the model library again, which the session does once a worker.

## Limits in the spec

| Limit | Value |
| --- | --- |
| Trials a planned search (`[limits] search_trials`) | 16 |
| Rounds of refinement | 4 |
| Halvings of a confirmed bracket | 24 |
| Widenings of a bracket | 8 |
| Session restarts a run | 3 |

Each table of a run may use 16 trials for every search it plans. A constraint table plans the points of its final index at the round limit (33×33 from a 3×3 start after 4 rounds, so 17424 trials), a delay arc the same once for its four tables, and each drive probe and capacitance state one search. The gate plans one search an unseen point of each table (25 for a 6×6 table, 400 trials). Every count is multiplied by the arc's side states, one for every arc of dfxtp_4. The convergence sample and the comparison grid join the plan when they are built. A run whose table crosses its limit fails after that job, naming the table and its count, and writes no result.
