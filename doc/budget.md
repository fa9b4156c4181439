# Run budget

The sample is dfxtp_4 at tt under the hand-over criterion (pushout 10%), built twice: on the plain netlist (configuration `baseline`, the drift baseline) and on the C-only extraction of the kit layout (configuration `extracted_c`, the hand-over set). Each build is the whole file: four 7×7 delay tables on the kit's index, four constraint tables that start on the kit's 3×3 index and are refined at interval midpoints, the comparison grid, the convergence sample at half the time step, and the capacitance of both inputs. After each build `vetch verify points` checks every table at its unseen points, one a cell of its final index. Beside them, `make pass-fail-table` runs one constraint table alone under pass_fail, with its own refinement, comparison grid, convergence sample and unseen points. Up to commit 04ff095 that was the C-only dfxtp_4 D setup_rising rise_constraint table, and since then it is the same table of the C-only latch dlxtn_1.

## Trials a search and a table

The figures come from `make sample` at run fingerprint b625682a (C-only) and bc7b23e0 (plain), printed by `tests/cases/issue_cases/search_counts.py CONFIG`. Every trial of that run came from the cache, and the counts equal those of the run that simulated them (ec435b57 and b18a469a). A constraint search counts its relaxed reference trial.

| Search | C-only | Plain |
| --- | --- | --- |
| Unseeded (first point of a starting or comparison row, bracket -0.4 to 0.8 ns) | 20 at 15.0 trials | 20 at 15.0 trials |
| Seeded along a starting row (40 ps bracket about the extrapolated value) | 24 at 12.9 trials | 24 at 12.9 trials |
| Seeded along a comparison row | 8 at 12.5 trials | 8 at 12.5 trials |
| Seeded by interpolation in refinement | 448 at 6.8 trials | 448 at 6.8 trials |
| Convergence sample, both time steps, to 0.05 ps (2 ps bracket about the table value) | 40 at 10.0 trials | 40 at 10.0 trials |
| Unseen points of the gate (seeded by interpolation of the table) | 100 at 6.2 trials | 100 at 6.3 trials |

| Table | C-only: final index, searches, trials | Plain: final index, searches, trials |
| --- | --- | --- |
| D setup_rising rise_constraint | 6×6, 135, 1044 | 7×6, 157, 1184 |
| D setup_rising fall_constraint | 6×6, 135, 1037 | 7×6, 157, 1179 |
| D hold_rising rise_constraint | 6×6, 135, 1048 | 5×6, 113, 910 |
| D hold_rising fall_constraint | 6×6, 135, 1019 | 6×5, 113, 880 |
| CLK->Q, four tables from one trial a point | 7×7, 178 trials (169 index, 4 comparison, 5 convergence) | 7×7, 178 trials |
| Drive probes | 5 trials | 5 trials |
| Capacitance | 4 trials | 4 trials |
| Whole run | 4335 trials | 4340 trials |
| Unseen-point gate | 651 trials | 663 trials |

Each constraint table spends 4 searches (52 trials) on the comparison grid and 10 searches (100 trials) on the convergence sample, about 15% of its run. The pass_fail table of `make pass-fail-table` (run fingerprint ab499979) takes 1047 trials on a 6×6 final index, 5 drive probe trials and 159 trials in its unseen-point gate. Before refinement a constraint point cost 13.6 trials on average. A refinement bracket is sized to the difference between a biquadratic estimate and the bilinear value (at least 2 ps each side), which leaves three or four halvings to the 0.5 ps resolution, so a refinement search takes 6.8 trials.

## Wall time

| Run | 2 workers | 8 workers |
| --- | --- | --- |
| `make sample` (extraction, both builds, kit and unseen-point gates, Liberty, merge, the pass_fail table and its gate), empty cache | 890 s | 307 s |
| Whole .ci/run with an empty HOME | 1169 s | not run |

The 2-worker figures come from `taskset -c 0,1 bash .ci/run` in a clean clone of commit c849610 with an empty HOME and an empty build/cache, nothing else running on those cores. Its unit and flow tests took 239 s, and the pools 318.8 s (plain, 58 of its 4340 trials from the cache, trials that one run repeats) and 368.2 s (C-only). The pass_fail table took 70.3 s. The 8-worker figure comes from `make sample WORKERS=8` in another clean clone of the same commit on this machine's 8 cores, with nothing else running. Its pools took 93.7 s (plain), 123.1 s (C-only) and 32.5 s (pass_fail table). Both runs gave result files equal to the committed run's in every field but the wall time, worker count, split of simulated and cached trials and digest (fingerprints b625682a, bc7b23e0 and ab499979). Against commit 6a32efe (700 s) the comparison grid, the convergence sample and the pass_fail table added 190 s to the sample on 2 workers. The 45-minute bound on 2 cores leaves about 25 minutes for the cells and steps still to come.

The same .ci/run in a clean clone of commit 68064cc, which split the package into one module a job and changed no trial, took 1341 s, with make sample at 1055 s and pools of 338.5 s (plain), 472.2 s (C-only) and 89.9 s (pass_fail table). Its result files equal those of the runs above in every field but the fingerprint, inputs, wall time, worker count, trial split and digest. To tell the code from the machine, `make pass-fail-table WORKERS=2` ran from an empty cache in clean clones of 68064cc and of cae3ff9 (the commit before the split) at the same time, on cores 2 and 3 and on cores 4 and 5. The pools took 125.6 s and 132.1 s for the same 1039 simulated trials, so the split did not slow the run. The 172 s over c849610 was not traced further.

The same .ci/run in a clean clone of commit ac535eb, which added the latch and clock gate layouts and made the pass_fail table the C-only dlxtn_1 D setup_rising rise_constraint table, took 1104 s, with 1097 unit and flow tests in 232 s and make sample at 836 s. The pools took 304.1 s (plain dfxtp_4), 353.3 s (C-only dfxtp_4) and 53.7 s (the latch's pass_fail table, 1044 trials simulated on a 6x6 final index). The dfxtp_4 result files equal the local run's (fingerprints 02b491b1 and 87f72e32) in every field but the wall time, worker count, trial split and digest, and so does the pass_fail table's (28ad9499). A later change that only removed a worker method that tests alone called gave the same results from the cache at 44592a47, eacc6473 and 18bdfe54. The two new cells are not in the sample. The first full C-only runs of the two on 3 workers of this machine, before the window change of their design review, took 145.2 s (dlxtn_1, 4084 trials simulated and 285 from the cache) and 112.7 s (dlclkp_2, 3387 simulated and 343 from the cache).

The scan, enable and clear flip-flops are not in the sample either. Their first full C-only runs, each arc in its side states, simulated 25978 trials in 1937 s on 3 workers (sdfxbp_1), 25338 in 2717 s on 2 workers (edfxtp_1) and 5004 in 466 s on 2 workers (dfrtp_1), while the three ran side by side on this machine's 8 cores. After the fixes of their design review, the runs at fingerprints 135eae3a, 9da5767c and b0fc9e62 used 26232 of 63808, 27492 of 50176 and 5050 of 23136 trials against their limits, and their unseen-point gates 4405, 5729 and 795 trials against 12816, 11296 and 4480.

## Flow tests of the new edge forms

Three flow tests of the unit test command simulate cells outside the set, each on 2 workers and from an empty cache in CI. The high-enable latch (`tests/cases/cells/dlxtp_1.toml`, C-only, no refinement round) takes 1242 trials, 1106 of them simulated, in 72.4 s. The falling-edge flip-flop with a clear (`tests/cases/cells/dfrtn_1.toml`, C-only, no refinement round) takes 1428 trials, 1381 simulated, in 189.0 s. The clear check on the plain dfrtp_1, in both senses, takes one trial a sense, 12 s for both with their session loads. These times were measured while other runs shared the machine's 8 cores.

The whole .ci/run in a clean clone of commit b9d6a4d, which added these flow tests, the description checks and the clear check, took 1656 s with an empty HOME, pinned to cores 0 and 1 while nothing else ran. Its 1486 unit and flow tests took 557.6 s (232 s at ac535eb, so the new flow tests cost about 5 minutes) and make sample 1047 s, with pools of 382.4 s (plain dfxtp_4), 442.5 s (C-only dfxtp_4) and 73.8 s (the pass_fail table). Its result files equal the local runs' (fingerprints 360bcc4d, 39453546 and 8c4902ba) in every field but the wall time, worker count, trial split and digest. The 45-minute bound on 2 cores leaves about 17 minutes.

## Comparison mode

A comparison-only run measures each table on the four points of the comparison grid and its convergence sample on the same four points. Its trials, each cell on 2 workers while other runs shared the machine's 8 cores (wall times therefore only indicative):

| Cell | ss, extracted_c_ss | tt, baseline (plain) | tt, extracted_c | Full run, extracted_c at tt |
| --- | --- | --- | --- | --- |
| dfxtp_4 | 564 trials, 73.8 s | 557 | 557 | 4335 |
| dlxtn_1 | 582, 49.2 s | 568 (2.5 ps) | not run | 4368 |
| dlclkp_2 | 566, 32.9 s | 557 (2.5 ps) | not run | 3731 |
| dfrtp_1 | 615, 76.9 s | 603 | not run | 5051 |
| edfxtp_1 | 1944, 332.3 s | 1833 (2.5 ps) | not run | 27492 |
| sdfxbp_1 | 3408, 471.5 s | 3386 | not run | 26232 |
| Six cells | 7679 | 7504 | | 71209 |

A comparison-only run costs about 11% of a full run of the same cell (13% on dfxtp_4, 7 to 13% on the flip-flops with side states), so a new configuration of the six cells costs about 7,700 trials, against the 10,700 that the plan estimated. At tt its comparison rows are trials of the full run, so where the full run stands in build/cache only the sample is simulated: 269 of dfxtp_4's 557 trials under `baseline`, 1043 of edfxtp_1's 1833 and 1747 of sdfxbp_1's 3386. Case b adds one comparison-only run of dfxtp_4 (`long_master`, 522 of its 557 trials simulated, 43.7 s on 2 workers); every other cell's trials under `long_master` are the baseline's, from the cache. The ss runs above are those of case a, the six-cell ss figure its whole cost beside the full tt runs already made. The noise of a comparison-only result takes about as many trials again (488 for dfxtp_4 at ss, 1471 for edfxtp_1, 2931 for sdfxbp_1), since each constraint point is searched twice more.

The plain full runs that the baseline's per-cell tstep rests on: dlxtn_1 at 2.5 ps, 4392 trials in 383 s on 2 workers; dlclkp_2 at 2.5 ps, 3876 trials in 576 s on 1 worker; dfrtp_1 at 5 ps, 4930 trials in 839 s on 1 worker; edfxtp_1 at 2.5 ps, 22964 trials in 2068 s on 3 workers; sdfxbp_1 at 5 ps ran 24560 trials on 2 workers before its convergence check failed.

CI runs case b on dfxtp_4 and dfrtp_1 (comparison-only runs under `baseline`, with dfxtp_4's comparison rows taken from the sample's plain run in the cache, and under `long_master`), and case a on dfxtp_4 (a comparison-only run at ss against the sample's full C-only run at tt), then the noise of that ss run: 2331 trials simulated in all (269 plain dfxtp_4, 567 plain dfrtp_1, 522 dfxtp_4 under `long_master`, 529 dfxtp_4 at ss and 444 for the noise), which took 259 s of the CI run of commit e832485 on 2 cores.

That .ci/run, in a clean clone of commit e832485 with an empty HOME, pinned to cores 0 and 1 while a second clone ran the same steps after the unit tests on cores 2 and 3, took 1758 s from its start to its last line. Its 1649 unit and flow tests (and one expected failure) took 637.2 s, make sample 810 s (pools of 302.7 s for the plain dfxtp_4, 328.3 s for the C-only dfxtp_4 and 56.7 s for the pass_fail table) and the comparison steps 259 s. The run fingerprints of dfxtp_4 in the second clone equal the local runs' (2f81c063 at tt, 319c4dc0 at ss, ea741523 under `baseline` and 62f4bf60 under `long_master`). The 45-minute bound on 2 cores leaves about 15 minutes.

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

Each table of a run may use 16 trials for every search it plans. A constraint table plans its starting index, its 4 comparison points and its 5 convergence points at both time steps when the run starts, and each refinement round adds the points it asks for, so a 6×6 final index from a 3×3 start plans 135 searches, 2160 trials. A delay arc plans the same once for its four tables, with one trial a convergence point, and each drive probe and capacitance state one search. Each build of the sample plans 11584 trials against the 4340 (plain) and 4335 (C-only) it used, and the pass_fail table 2192 against 1052 (run fingerprints 30385774, bd2d0af6 and 7a7a8bab). With every table at its limit the pools would therefore run about 2.7 times as long as measured, about 35 minutes of the sample on 2 workers, and .ci/run would stay inside the 60-minute bound. The gate plans one search an unseen point of each table (25 for a 6×6 table, 400 trials). Every count is multiplied by the arc's side states, one for every arc of dfxtp_4. A run whose table crosses its limit fails after that job, naming the table and its count, and writes no result.
