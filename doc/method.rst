Characterisation method
=======================

vetch-bench characterises each cell from the kit's plain netlist with
libngspice, loaded in-process through ctypes. A worker process holds one
session, loads its testbench once and then moves every edge with
``alterparam`` followed by ``reset`` and ``tran``. Results are written one
cell a file and turned into Liberty by ``python -m vetch.liberty``. The plan
of record is the vetch-bench architecture note. This page records how the
built method departs from it and why.

Testbench
---------

One deck template (``vetch/decks/cell.sp``) serves delay, constraint and
capacitance trials. Every input pin is driven by a PWL source of 13 points
whose times and levels are parameters, and every output carries a capacitor
whose value is a parameter. The three kinds of trial differ only in those
values, so a worker loads the models once (about 4.5 s) instead of once for
each kind.

The PWL points are computed in Python for every trial. An edge whose ramp
would begin before the previous point of the same source raises before any
simulation, naming the trial. Unused points are held at the last level past
the stop time.

Trials
------

=====================  ==================================================================
Trial                  Stimulus
=====================  ==================================================================
Delay                  the old state is clocked in with fast edges, the data pin changes
                       well ahead, and the measured clock edge (the table's slew) makes Q
                       rise. The same is repeated for Q falling in the same run.
Setup                  the data edge (the table's slew) leads the measured clock edge by the
                       trial offset. Q must take the new value.
Hold                   the data arrives early with a fast edge and returns (the table's
                       slew) the trial offset after the measured clock edge.
Capacitance            the pin rises and falls at 0.12247 ns with every other input held,
                       in every combination of their levels.
=====================  ==================================================================

Under the pushout criterion a trial passes when the output settles within 10%
of its new rail before the window ends and stays there, and its clock-to-Q
grows by no more than the criterion's percentage over the relaxed reference at
the same slews. The window is the spec's factor (3) times the relaxed delay,
counted from the clock edge.

Recorded inputs
---------------

The result file and the Liberty ``comment`` record a sha256 for each input
of the run: the deck templates, the model files (followed recursively from
``sky130.lib.spice``), the package source, the spec and configuration, the
cell description, the cell's netlist block, the ngspice version string, and
the kit's Liberty of the corner and LEF (thresholds, units and area are read
from them).
The fingerprint is the hash of all of them. A committed library whose
fingerprint differs from a fresh run's is stale, whichever input moved.

Netlist flavours
----------------

We characterise every cell in two flavours. The plain flavour (configuration
``baseline``) takes the cell's ``.subckt`` block from the kit's plain netlist,
and it is the drift baseline of comparison mode. The extracted flavour
(configuration ``extracted_c``) takes the kit's Magic layout of the cell and
extracts it with capacitance only (``vetch/extract_c.tcl``, the kit's tech
file, ``ext2spice cthresh 0``, no resistance) into
``build/extracted/CELL.spice``. Its library is the hand-over set, and signoff
simulates the same extracted netlist.

Magic writes the coupling capacitors in a different order on every run. The
script sorts and renumbers them, so that the netlist, and with it the run
fingerprint, does not change from run to run. The extracted dfxtp_4 has the
kit's port order and the same 30 transistors as the plain netlist (model,
nodes, W and L), plus 92 capacitors.

The plain netlist lacks the diffusion areas and perimeters and every wiring
capacitance, so its clock-to-Q is about a third faster than the kit's tables,
which were characterised on extracted layouts. The kit gate holds the plain
flavour to a 25% delay median and the extracted flavour to 10%. The constraint
bound is 30 ps in both.

=====================  =======  ==================  ==================
Group of dfxtp_4, tt   Bound    Plain               C-only extracted
=====================  =======  ==================  ==================
CLK->Q delay median    25%/10%  31.7% (left out)    2.3%
CLK->Q slew median     none     16.1%               3.6%
D setup_rising median  30 ps    41.5 ps (left out)  26.6 ps
D hold_rising median   30 ps    39.1 ps (left out)  11.1 ps
=====================  =======  ==================  ==================

The figures come from ``make sample`` (pushout 10%, tstep 5 ps, gear), in the
kit reports ``build/verify/CONFIG/pushout/sky130_fd_sc_hd__dfxtp_4.kit.md``.
The setup group of the extracted flavour passes with 3.4 ps to spare. Its
worst points lie at a clock slew of 1.5 ns, where our setup is later than the
kit's by up to 68 ps.

Kit gate groups
---------------

The kit gate is applied to each timing group of a cell at one corner
(``CLK->Q``, ``D:setup_rising``, ``D:hold_rising``), so that a setup group can
be written while the hold group of the same cell is left out.

Static timing
-------------

``sta/constraint_at.tcl`` reports the setup and hold that OpenSTA looks up
for one register input at a given clock and data slew. The unit tests write a
dfxtp_4 library with curved constraint tables and compare OpenSTA's values at
three off-grid points (the last interval of each axis included) with bilinear
interpolation worked out in the test, to 0.01 ps. A library with the two
axes exchanged gives 120.9 ps where 163.0 ps is expected at one of them.
