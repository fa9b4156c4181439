# vetch-bench

vetch-bench characterises the sky130_fd_sc_hd sequential cells at our SRAM macro boundary (setup, hold, clock-to-Q and pin capacitance) with libngspice, and writes Liberty that OpenSTA and Yosys read. The sky130_fd_pr models are loaded through `libs.tech/combined/sky130.lib.spice`. Every cell is characterised twice: from the kit's plain SPICE netlist (configuration `baseline`, the drift baseline) and from a C-only extraction of the kit's layout (configuration `extracted_c`, the hand-over set). The method is described in doc/method.rst and the result format in doc/results.rst.

## Running

On a machine with the tools below:

```
make          # installs the Python packages, then extracts and characterises the sample (dfxtp_4 at tt)
make test     # unit and flow tests
```

`make` leaves the result files in build/results/CONFIG/pushout/, the kit comparisons and the unseen-point reports in build/verify/CONFIG/pushout/ (CELL.kit.md and CELL.points.md) and the Liberty in build/liberty/CONFIG/pushout/, with the hand-over pair's files merged into build/liberty/vetch_tt.lib. One cell under one configuration and criterion is one make target, named by its path alone, for example `make build/liberty/extracted_c/pushout/sky130_fd_sc_hd__dfxtp_4.lib WORKERS=8` or the same under `baseline`. A target depends on the package, spec/bench.toml, its own configuration and its own cell description, so editing one description reruns only that cell. A run measures every table on the kit's index points, then refines it at interval midpoints where bilinear interpolation misses its bound, and `python -m vetch.verify points` checks the written tables against direct runs at points that no search visited. A cell with a table that misses either gate is left out of its library. Its per-cell .lib is still written and its make target exits 0, but the file holds the library header and no cell, says so in a comment on its second line, and the writer's last line names the groups that missed. The writer reads the cell description recorded in the result file, never the one in spec/cells, and it writes nothing without both gate reports of the run. Every run also checks its time step on a sample of each table at half the step, and measures the spec's comparison grid (`[drift]`) directly. A target under `pass_fail` instead of `pushout` (for example `make build/verify/extracted_c/pass_fail/sky130_fd_sc_hd__dfxtp_4.points.json`) runs the same cell under the pass-fail criterion beside the pushout results. Only the hand-over pair named in spec/bench.toml is merged and committed. `make sample` ends with `make pass-fail-table`, one constraint table of the C-only latch dlxtn_1 under pass_fail, whose result goes to build/results/extracted_c/pass_fail/table/. A run prints a line for every probe, table row and refinement point it finishes, with the jobs and trials done and the time since it began.

| Command | Effect |
| --- | --- |
| `make merge CELLS="..."` | merges the hand-over pair's per-cell libraries of the corner (CONFIG picks the corner, tt by default) into build/liberty/vetch_CORNER.lib |
| `make handover CELLS="..."` | builds and merges the cells, copies their per-cell libraries into liberty/CORNER/ and merges everything there into liberty/vetch_CORNER.lib |
| `make rewrite` | writes the hand-over pair's Liberty again from the result files already built, with no simulation |
| `make netlists` | extracts the C-only netlist of every cell committed in liberty/, which signoff/vetch.toml simulates |
| `make pass-fail-table` | runs `PASS_FAIL_TABLE` (D:setup_rising rise_constraint) of `PASS_FAIL_CELL` alone under pass_fail, with its unseen-point gate |

### Comparing two configurations

A configuration in spec/configs/ sets the corner, flavour, integration method, reltol, tstep (and a tstep a cell), the model library and netlist overrides. `make drift CONFIG=NAME` runs every cell of spec/cells on the comparison grid alone (a comparison-only run, about 15% of a full run), keeping a result whose fingerprint is still the present one, and `make compare A=NAME B=NAME` (or `python -m vetch compare A B`) reports every arc that moved:

```
make drift CONFIG=baseline WORKERS=8
make drift CONFIG=long_master WORKERS=8
make compare A=baseline B=long_master      # exit status 1: dfxtp_4 drifted
```

The report goes to build/compare/A__B/: drift.md (every arc, its largest delta over the grid, the point where it occurs, its class's threshold from `[drift.thresholds]` and its flag), drift.csv, drift.json and one histogram a class. The terminal lists the drifted arcs and a count a class. The exit status is 1 when any arc drifted, 0 when none did and 2 on an error, such as a cell with no up-to-date result on one side. A full run holds the same grid, so compare reads a full result where no comparison-only one exists. A cell whose run failed on one side has every arc reported drifted with the run's error: missing, or with its deltas where the run measured every point and failed only its convergence check. Compare reads like with like: where both sides hold a full run and a comparison-only run of a cell, a failure of either kind on either side counts first. `COMPARE_CELLS="..."` limits the comparison to some cells. The committed reports of the cases in doc/method.rst are in doc/drift/.

A merged library comes from one model library, ngspice version, kit Liberty and LEF, deck template, spec, configuration and package source, and merge refuses per-cell libraries that record different ones. After any change to the package, the spec or the kit, every committed cell of the corner must therefore be refreshed together, for example `make handover CELLS="$(ls liberty/tt/*.lib | xargs -n1 basename | sed 's/\.lib$//')" WORKERS=8`. Trials whose decks did not change come from build/cache, so the refresh simulates only what the change touched.

A run holds a lock on build/results/CONFIG/CRITERION/CELL.lock, so a second run of the same target fails at once and names the first. The lock is held by the process, so the kernel releases it when a run ends, dies or is killed, and the next run takes it. The empty lock file itself stays in build/results, and it is harmless. Targets can be handed to a batch scheduler through the recipe prefix `RUN`, for example `make -j 64 RUN="srun -c 8 --" WORKERS=8 ...` under Slurm, with build/ on shared storage.

Two folders are kept between runs:

| Folder | Content |
| --- | --- |
| build/cache | every simulated trial's vectors, keyed by the deck, its parameters, the tran command, the ngspice version and the netlist and model files, each entry with a sha256 of its vectors. A later run takes a trial from here instead of simulating it again. Delete the folder to simulate every trial afresh. |
| build/run/CONFIG/CRITERION/CELL | one worker-N folder a worker of the last run, holding its testbench and cell netlist. A trial that fails leaves failed-K.sp there, which `ngspice -b failed-K.sp` in that folder runs again. |

`make clean` removes build/results, build/verify, build/liberty, build/run, build/signoff and build/extracted. It keeps build/cache and the Python setup (build/.setup).

## Tools the project needs

| Tool | Use |
| --- | --- |
| ngspice 45 with libngspice | every simulation, in-process through ctypes |
| sky130A under $PDK_ROOT | cell netlists and layouts, models, the kit's Liberty and LEF |
| Magic | C-only extraction of the kit's layouts (vetch/extract_c.tcl) |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in tests, and the scripts in sta/ |
| `signoff` | the project's sign-off (below) |
| Python 3.11 with numpy, liberty-parser, matplotlib, pytest | installed by `make setup` from requirements.txt |

`signoff` judges the libraries. `signoff run signoff/sample.toml` judges what a run has just built, and `signoff run signoff/vetch.toml` the committed hand-over set in liberty/. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the one list of open items, which CI prints.

## Layout

| Path | Content |
| --- | --- |
| vetch/ | the package, one module a job (below) |
| vetch/decks/ | the SPICE deck template |
| spec/ | bench.toml (corners, criteria, stimulus, search, refinement, limits, convergence, comparison grid and gate bounds), cells/ (cell descriptions), configs/. Starting grids are read from the kit's Liberty |
| liberty/ | the committed hand-over set, generated by `make handover` |
| doc/drift/ | the committed drift reports of the comparison cases (drift.md, and drift.json, which a test reads) |
| signoff/ | sign-off configurations, locked limits and the open list |
| sta/ | Tcl for OpenSTA (constraint_at.tcl reports the setup and hold looked up for one register input) |
| tests/ | tests, with cases/ (inputs we wrote, among them cells/dlxtp_1.toml and cells/dfrtn_1.toml, a high-enable latch and a falling-edge flip-flop of the kit described by us and run to a result in flow tests, and drift/, the generator of comparison case b and the dfxtp_4 netlist it writes from the kit's) and faults/ (planted bugs). Files taken from elsewhere go in tests/fixtures/, which holds none yet |
| doc/ | method, result format, design review and budget notes |

The package:

| Module | Content |
| --- | --- |
| __main__.py | `python -m vetch run` (one target) and `handover` |
| spec.py | reading the bench spec, configurations and cell descriptions |
| kit.py | the kit's files: netlists, LEF sizes, Liberty paths and the models section |
| settings.py | the spec-setting checks made before the first trial, and `prepare`, which reads and checks everything a run needs (netlist, models, LEF, the kit's Liberty and thresholds) |
| plan.py | a cell's kit grids, comparison grid, drive probes, starting rows, capacitance jobs and trial plan, with nothing simulated |
| tables.py | the tables under refinement: starting tables, refinement and convergence jobs, and their result entries |
| characterise.py | one run of a target, as its stages: prepare, plan, starting tables, refinement, convergence sample, result file |
| runner.py | the worker pool, the target lock, progress lines and stops by signal, shared by the run and the unseen-point gate |
| worker.py | one ngspice session a worker, its trials and measurements |
| testbench/ | the deck writer (deck.py), the measured drive (drive.py), edges shared by every kind (layout.py), side-state labels and the worst-state pick (sides.py) and one layout a cell kind (flip_flop.py, latch.py, clock_gate.py), chosen by the description's `kind` |
| logic.py | Liberty Boolean expressions and the side states in which an arc is sensitised |
| ngspice.py, cache.py, stimulus.py, measure.py, search.py, criteria.py, grid.py, budget.py, convergence.py, drift.py | the libngspice binding, trial cache, PWL edges, waveform measurement, bisection, criteria, interpolation and refinement, trial limit, convergence bounds and comparison grid |
| kit_gate.py, points.py | the kit gate and the unseen-point gate |
| compare.py, noise.py | the drift report of two configurations, and the noise of one that the drift thresholds rest on |
| direct.py | the unseen-point gate's own measurement of delays and constraints in the workers, apart from the run's criterion code |
| verify.py | the command line of both gates (`python -m vetch.verify kit` and `points`) |
| results.py | the result file's tables, digest and completeness checks |
| pending.py | the open list and its checks against the gate reports and the drift cases |
| liberty/ | the kit Liberty reader (reader.py), the writer (formatting.py for numbers and tables, header.py for the library group, writer.py for the cell) and the merge |
| extract_c.tcl | Magic script of the C-only extraction |
