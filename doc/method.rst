Characterisation method
=======================

vetch-bench characterises every cell in two netlist flavours. The hand-over
library comes from a C-only extraction of the kit's layout (configuration
``extracted_c``), and the kit's plain netlist (configuration ``baseline``) is
the drift baseline. Each flavour is simulated with libngspice, loaded
in-process through ctypes. A worker process holds one session, loads its
testbench once and then moves every edge with ``alterparam`` followed by
``reset`` and ``tran``. Results are written one cell a file and turned into
Liberty by ``python -m vetch.liberty``. The plan of record is the vetch-bench
architecture note. This page records how the built method departs from it
and why.

Netlist flavours
----------------

The plain flavour (configuration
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
nodes, W and L), plus 92 capacitors. Magic writes the netlist under a
temporary name, which make renames to ``build/extracted/CELL.spice`` only
after it has found the cell's ``.subckt`` line and its ``.ends``. A failed or
partial extraction leaves no netlist behind, so the next ``make`` extracts
again.

The plain netlist lacks the diffusion areas and perimeters and every wiring
capacitance, so its clock-to-Q is about a third faster than the kit's tables,
which were characterised on extracted layouts. The kit gate holds the plain
flavour to a 25% delay median and the extracted flavour to 10%. The constraint
bound is 30 ps in both.

=====================  =======  ==================  ==================
Group of dfxtp_4, tt   Bound    Plain               C-only extracted
=====================  =======  ==================  ==================
CLK->Q delay median    25%/10%  31.7% (miss)        2.3%
CLK->Q slew median     none     16.1%               3.6%
D setup_rising median  30 ps    41.5 ps (miss)      17.8 ps
D hold_rising median   30 ps    39.1 ps (miss)      11.1 ps
=====================  =======  ==================  ==================

The figures come from ``make sample`` (pushout 10%, tstep 5 ps, gear, run
fingerprint 8f58a7f9 for C-only, the plain run from the same code), in the kit
reports ``build/verify/CONFIG/pushout/sky130_fd_sc_hd__dfxtp_4.kit.md``.
``make sample`` at run fingerprint 0f98a826, after the checks before the
first trial were added, gave the same medians and tables. ``make sample`` at
run fingerprint f70d6df4 (C-only; 1ef14f17 plain), after the kit Liberty
reader, the writer changes and the failure decks, took every trial from the
cache and gave the same arcs, references, pin capacitances and drive in both
result files as at 0f98a826, compared field by field, and the same hand-over
Liberty apart from its ``comment``, compared line by line. ``make sample`` at
run fingerprint 90505563 (C-only; 90bb22f9 plain), after the repairs of the
review of the landed bench, took every trial from the cache, and its result
files differ from those at f70d6df4 only in the inputs, fingerprint, digest,
wall time and worker count, compared field by field. The check of the pins
that the clock captures, the kit report's digests and a simplification of
the run's lock and cache clean-up came after it, and ``make sample`` at run
fingerprint a334fcd7 (C-only; 33e6f6d9 plain) gave a
hand-over library that differs from the one of 90505563 only in its
``comment``, compared line by line. ``make sample`` at run fingerprint
241bff57 (C-only; 8b92760a plain), with grid refinement, gave the same
medians, because every kit index point keeps its value (compared line by line
in the library). ``make sample`` at run fingerprint 2816eefa (C-only;
f48a14bf plain), after a change to the package that moved no measurement,
took every trial from the cache, and its result files and unseen-point
reports differ from those of 241bff57 only in the inputs, fingerprint,
digest, wall time and worker count, compared field by field. The same holds
for ``make sample`` at run fingerprint ed2f4fc0 (C-only; 4256596a plain),
after the pending checks were merged into one. The convergence sample and
the comparison grid were first measured at run fingerprint ec435b57 (C-only;
b18a469a plain). ``make sample`` at b625682a (C-only; bc7b23e0 plain), after
a change that moved no measurement and the criterion's settings joined the
fingerprint, took every trial from the cache, and its result files differ
from those of ec435b57 only in the inputs, fingerprint, digest, wall time and
trial counts (all cached), compared field by field. Its tables, pin
capacitances and drive equal those of ed2f4fc0. ``make sample`` at bd2d0af6
(C-only; 30385774 plain), after the trial limit came to be planned round by
round, took every trial from the cache, and its result files differ from
those of b625682a only in the inputs, fingerprint, digest, wall time, worker
count, trial counts and the budget's planned searches and limits, compared
field by field. ``make sample`` at 44592a47 (C-only; eacc6473 plain), with
the latch and clock gate layouts and the criterion's glitch fraction, took
every trial from the cache, and its result files differ from those of
9f590ef2 (C-only; 1ba0cd9c plain) only in the inputs, fingerprint, digest,
wall time, worker count and the criterion's new ``glitch_fraction``,
compared field by field. The committed library is from that run. The plain
library lost its cell, as the whole-cell rule of the kit gate requires.
The setup group of the extracted flavour passes with 12.2 ps to spare. Its
worst points lie at a clock slew of 1.5 ns, where our setup is later than the
kit's by up to 68 ps.

Cell descriptions
-----------------

Each cell is described by us in ``spec/cells/CELL.toml``, written from the
kit's netlist ports and the cell's logic, never from the kit's Liberty. The
run records the text of the description it read in its result file, and the
writer and both gates read that copy. The keys are:

========================  ===================================================================
Key                       Meaning
========================  ===================================================================
``name``                  the kit's cell name
``kind``                  ``flip_flop``, ``latch`` or ``clock_gate``, which picks the
                          testbench layout and the state group below
``clock``                 the input whose edges the layout times (below)
``inputs``, ``outputs``   signal pins, each listed once
``supplies``              each supply pin and its ``pg_type``
``ports``                 every port in the order of the kit's ``.subckt`` line, checked
                          against the netlist before the first trial
``[ff]``                  flip-flop: ``state`` (two variables), ``clocked_on``,
                          ``next_state``, and ``clear`` or ``preset`` where the cell has one
``[latch]``               latch: ``state``, ``enable`` (an expression of the clock pin
                          alone) and ``data_in``
``[clock_gate]``          clock gate: ``integrated_cell`` (``latch_posedge`` or
                          ``latch_negedge``), ``enable``, ``state`` (the internal node)
                          and ``statetable`` rows over the clock and the enable
``[functions]``           the function of every output, in the state variables (or the
                          internal node of a clock gate, written as ``state_function``)
``[nextstate_type]``      scan flip-flop: the ``nextstate_type`` of each data input
``[test_cell]``           scan flip-flop: ``next_state`` with the scan held off, and the
                          ``signal_type`` of the scan pins
``[[delay]]``             a delay arc: ``pin`` (output), ``related_pin``, ``timing_type``,
                          ``timing_sense``, ``data`` and an optional ``when``
``[[constraint]]``        a check: ``pin`` (the constrained input), ``related_pin``,
                          ``types`` (its timing types), ``output`` and an optional ``when``
========================  ===================================================================

The ``clock`` of each kind is:

- flip-flop: the pin that ``clocked_on`` names, whose active edge captures the
  next state (CLK, or CLK_N on a falling-edge flip-flop);
- latch: the pin of the ``enable`` expression (GATE_N of dlxtn_1). Its
  opening edge times the enable arc and its closing edge the checks;
- clock gate: the clock that the gate passes to its output (CLK of dlclkp_2),
  while ``enable`` names the gating input.

A delay arc's ``data`` is the input that is moved to make the output switch.
For an edge arc it is the pin whose value the edge carries to the output (D),
for a latch's combinational arc it is ``data_in`` itself, for a clear arc the
pin that asserts the clear, and for a clock gate's CLK->GCLK the enable. A
constraint's ``output`` names the output the check is stated for. The trial
judges the event of every output that follows the state (Q and Q_N of
sdfxbp_1), so ``output`` is checked to be an output and is not read otherwise.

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

The edges of a trial are placed by the layout of the cell's kind, in
``vetch/testbench/``. The deck writer, the measured drive and the edges that
every kind shares (ramp lengths, held levels, loads, the lead and window that
follow the drive, and the capacitance trial) are modules of their own, and
each kind adds its delay and constraint edges in its own module. The layout
is picked by the description's ``kind``, which the spec reader ties to the
description's state group (``flip_flop`` needs ``[ff]``, ``latch`` needs
``[latch]`` and ``clock_gate`` needs ``[clock_gate]``). A kind with no layout
is refused before the first trial, naming the description and the layouts
there are. A new kind of cell adds its layout beside the others, never a
branch inside another. The rules that hang on the kind belong to its layout,
which checks them before the first trial.

==============  ==========================  ====================================================
Layout          Cells                       Arcs it times
==============  ==========================  ====================================================
``flip_flop``   dfxtp_4, sdfxbp_1,          CLK->Q and CLK->Q_N rising_edge, setup_rising and
                edfxtp_1, dfrtp_1,          hold_rising to the clock (falling_edge, setup_falling
                dfrtn_1 (test case)         and hold_falling where ``clocked_on`` is the negated
                                            clock), each in its side states, and the clear from
                                            RESET_B
``latch``       dlxtn_1, dlxtp_1            D->Q combinational with the latch open, the enable's
                (test case)                 opening edge to Q, setup and hold to its closing edge
``clock_gate``  dlclkp_2 (latch_posedge)    CLK->GCLK combinational, GATE setup_rising and
                                            hold_rising to CLK
==============  ==========================  ====================================================

The flip-flop layout reads the active edge from ``clocked_on``: the clock pin
itself captures on its rise, and its negation (``!CLK_N``) on its fall. The
clock idles at the level that its active edge leaves, low for a rising
flip-flop and high for a falling one, so the falling form is the mirror of
the rising one and needs no extra pulse. A timing type that does not fit the
edge (``setup_falling`` on a rising flip-flop) is refused before the first
trial, naming the arc. A cell with a clear runs one more trial before its
drive probes. The described clear is asserted at levels where, without it,
the clock edge would store a 1, the clock is pulsed, and every output must
sit at its cleared level over the second half of the relaxed time (1 ns).
The clear's own pins are then released, and after a second pulse every
output must sit at its clocked level. A clear written in the wrong sense
fails here, naming the clear and its level, instead of failing later in a
drive probe. The falling form and the clear check run on
``tests/cases/cells/dfrtn_1.toml``, a description we wrote of the kit's
falling-edge flip-flop with a clear, in a flow test.

The latch layout reads the level at which the latch is open from the
``enable`` expression, so the same code serves a latch that closes on the
rise of its enable pin (dlxtn_1, whose ``enable`` is ``!GATE_N``) and one
that closes on its fall (dlxtp_1, whose ``enable`` is ``GATE``; described in
``tests/cases/cells/dlxtp_1.toml`` and run to its result in a flow test).
Every delay and constraint trial of a latch starts with the latch open, so
no initialising pulse is needed. A delay or setup trial starts from the DC
solution, which sets the stored value from the data. A hold trial starts with
D at the opposite value and writes the captured value through the open latch
with a 0.01 ns edge, the relaxed time (1 ns) before the first measured ramp.
A latch just written from the other value leaves charge on the floating
nodes of its feedback stack (a_644_413# between X10 and X13 of the C-only
dlxtn_1, and a_650_47# on the nMOS side), which the DC solution does not
hold. That charge reaches the storage node when the latch closes, so a D
change soon after the close flips the latch sooner and the hold is larger
(by about 7 ps in the C-only dlxtn_1 rise table). A prior write lowers the
setup instead, so setup keeps the DC start. The capacitance trial of the
enable starts at its open level, so on dlxtp_1 its first swing falls, and
each charge window is named by the way the pin moves. The capacitance trial of another pin takes the
enable level of its side state, so a state with the latch closed is
simulated closed. Up to run fingerprint b0fc9e62 that state was simulated
open, so the D capacitance of dlxtn_1 recorded for GATE_N high came from
the open latch. A closed latch takes whatever stored value the DC solution
picks, so only one of the two stored values is visited there
(``brief:capacitance:stored_state``).

Side states come from the cell's function (``vetch/logic.py``). For a
clocked flip-flop arc they are the levels of the inputs other than the clock
and the moved pin at which the next state depends on the moved pin (its
Boolean difference is true), with an asserted clear taking the state low, kept
where the arc's ``when`` holds. Where that holds at one stored value only, the
state sets the stored value too (edfxtp_1's DE, whose next state is
``(D&DE) | (IQ&!DE)``, switches only with D opposite to the state). A clear
arc runs at every level of the other inputs with the state stored high. An arc
with no such state, for example dfrtp_1's D with ``when = "!RESET_B"``, is
refused before the first trial. RESET_B low for CLK->Q and DE low for
edfxtp_1's CLK->Q are never simulated.

=========  ====================  ==========================================
Cell       Arc                   Side states
=========  ====================  ==========================================
sdfxbp_1   CLK->Q, CLK->Q_N      ``!SCD&!SCE``, ``SCD&!SCE``
sdfxbp_1   D when ``!SCE``       ``!SCD&!SCE``, ``SCD&!SCE``
sdfxbp_1   SCD when ``SCE``      ``!D&SCE``, ``D&SCE``
sdfxbp_1   SCE when ``D&!SCD``   ``D&!SCD``
sdfxbp_1   SCE when ``!D&SCD``   ``!D&SCD``
edfxtp_1   CLK->Q, D when DE     ``DE``
edfxtp_1   DE                    ``!D&IQ``, ``D&!IQ``
dfrtp_1    CLK->Q, D when        ``RESET_B``
           ``RESET_B``
dfrtp_1    RESET_B->Q clear      every level of CLK and D, ``IQ`` high
=========  ====================  ==========================================

Every state of an arc is simulated, and each table entry holds the largest
value over the states: the slowest delay or slew, the largest setup or hold.
The result file keeps the state that gave each entry beside the table
(``states``). One pick (``vetch/testbench/sides.py``) serves the starting
rows, refinement, the convergence sample and the unseen-point gate, and the
trial limit plans every search once a state. A group with a ``when`` is named
with its condition in parentheses (``D:setup_rising(!SCE)``), and so are its
budget keys and pending rows.

A flip-flop trial clocks its old state in at levels chosen from the function,
as few pins away from the measured levels as can be, and the moved data pin
alone where that will do (so a hold's data arrives early, as on dfxtp_4, in
every state of sdfxbp_1 and dfrtp_1). The pins that differ then
move to their levels with fast edges while the clock is low. A clear state
with the clock high raises the clock first, with the other pins still at their
initialising levels so that its edge clocks the old state in again, and moves
them while the clock is high. Every pin other than the moved data pin settles
for at least the relaxed time (1 ns) before the first measured ramp begins,
whatever the data slew. dfxtp_4, with no side pins, gets the same edges as
before, and its runs took every trial from the cache.

The clock gate's CLK->GCLK arc is sensitised only with GATE high. Its side
state comes from the output's function with the internal node replaced by
the enable (``CLK*M0`` becomes ``CLK*(GATE)``), and the clock gate layout
runs exactly one state. Whether a description matches its netlist is netlist
recognition's check, which is not built yet.

Trials
------

=====================  ==================================================================
Trial                  Stimulus
=====================  ==================================================================
Delay (flip-flop)      the old state is clocked in with fast edges at the side state's
                       levels, the data pin changes well ahead, and the measured clock
                       edge (the table's slew) makes the state rise. The same is repeated
                       for a fall in the same run. The arc's output carries the table's
                       load, any other output the constraint load (5 fF).
Delay (clear)          the state is stored high, the side pins take their levels, and
                       RESET_B falls at the table's slew. Only cell_fall and
                       fall_transition are written, since the clear drives Q one way.
Delay (latch D->Q)     the latch is open throughout and D rises, then falls, at the
                       table's slew.
Delay (latch enable)   the latch is closed with a fast edge, D takes the new value, and
                       the measured opening edge carries it to Q, once for each value.
Delay (clock gate)     GATE is held high and CLK rises, then falls, at the table's slew.
Setup (flip-flop)      the data edge (the table's slew) leads the measured clock edge by the
                       trial offset. Q must take the new value.
Hold (flip-flop)       the data arrives early with a fast edge and returns (the table's
                       slew) the trial offset after the measured clock edge.
DE disable             edfxtp_1's DE falling setup and rising hold leave the state as
                       stored. Q must stay within the glitch bound from the first
                       measured ramp to the window's end, and the window comes from
                       the opposite DE edge in the same side state.
Setup (latch)          D leaves its old value, with the latch open, the trial offset
                       before the closing edge. Q must take the new value.
Hold (latch)           D starts at the opposite value, takes the captured value with a
                       fast edge 1 ns before the first measured ramp, and leaves it the
                       trial offset after the closing edge. Q must stay at rest.
Setup, hold (gate)     GATE changes the trial offset before (setup) or after (hold) the
                       rising CLK, which falls again when the window ends.
Capacitance            the pin rises and falls at 0.12247 ns with every other input held,
                       in every combination of their levels.
=====================  ==================================================================

Criteria
--------

Both criteria judge the same trials. Under pass_fail a trial passes when
every output that follows the state settles within 10% of VDD of its new rail
(``[criteria] settle_fraction``) before the window ends and stays there. The
window is the spec's factor (``[stimulus] window_factor``, 3) times the relaxed
delay of the same slews, counted from the clock edge, and the run stops at its
end. Under pushout the trial must also keep its clock-to-Q within the
criterion's percentage (10%) of that relaxed reference. The criterion is
chosen per run (``--criterion pass_fail`` or ``pushout``), and the result and
Liberty paths carry it, so both sets stand side by side. Only the hand-over
pair of spec/bench.toml (``extracted_c`` under pushout at tt) is merged,
committed and judged by signoff. A cached trial serves both criteria, since
the trial reads the same vectors under either.

Each output of a constraint trial has its event, given by the layout. An
edge event moves the output to its new rail and is timed from an input edge.
A rest event holds the output at its rail, and the output must stay within
10% of VDD of it (``[criteria] glitch_fraction``) from the start of the
measured edges to the end of the window, under either criterion. The
criterion's pushout applies to edge events alone, so a trial with only rest
events is judged by the glitch bound under both criteria.

======================================  ======  ==============================  =========================
Arc and data edge                       Event   Timed from                      Reference and window
======================================  ======  ==============================  =========================
flip-flop D setup and hold              edge    the clock edge                  the same trial relaxed
latch D setup                           edge    the data edge                   D->Q with D early in the
                                                                                open phase
latch D hold                            rest    none                            as for setup
clock gate GATE rising setup,           edge    the clock edge                  CLK->GCLK with GATE high
GATE falling hold                                                               and relaxed
clock gate GATE falling setup,          rest    none                            as above
GATE rising hold
======================================  ======  ==============================  =========================

The window is the spec's factor times the reference delay. A flip-flop's and
the clock gate's window runs from the clock edge. The latch window runs from
the later of the end of the data ramp and the end of the closing ramp, so
that Q is judged after the latch has closed. Every output must sit at its old
rail when the first measured ramp begins, which for a latch setup is the
data edge, because with the data early Q has moved before the closing edge.
The clock gate's CLK falls when the window ends, or when both measured ramps
have ended if that is later, so a GCLK pulse must last until CLK falls. A
negative latch setup (data after the closing edge's 50% point) is normal at
slow closing edges, and the search takes no end of its bracket as failing by
rule. At 0.1 ns slews data 0.3 ns after the closing edge leaves Q at its old
rail and fails (``tests/test_event_forms.py``, on the plain dlxtn_1).

The table gives the C-only dfxtp_4 at tt on the kit's index points, pushout
against pass_fail (``make sample`` at run fingerprint b625682a for pushout,
and the full file under pass_fail at run fingerprint ec5ed883, both from the
same code). Rows are clock slews and columns data slews, in ns. The pass_fail
tables were refined to the same indexes as pushout's.

====================  =====  ==================  ==================  ==================
Table                 Clock  0.01                0.5                 1.5
====================  =====  ==================  ==================  ==================
setup rise            0.01   71.7 / 42.7 ps      181.7 / 145.2 ps    253.7 / 200.9 ps
setup rise            0.5    -1.3 / -15.9        98.4 / 79.1         155.3 / 125.8
setup rise            1.5    -7.1 / -19.7        87.2 / 72.1         137.7 / 116.8
setup fall            0.01   109.8 / 94.8        331.3 / 317.0       657.6 / 638.9
setup fall            0.5    7.8 / -2.7          223.8 / 212.3       544.1 / 529.5
setup fall            1.5    -54.0 / -62.8       159.1 / 149.4       474.4 / 461.2
hold rise             0.01   -32.0 / -35.3       -129.2 / -134.3     -171.0 / -179.9
hold rise             0.5    23.3 / 21.0         -67.9 / -71.2       -107.6 / -112.5
hold rise             1.5    23.9 / 22.2         -65.4 / -67.8       -105.7 / -108.7
hold fall             0.01   -36.4 / -72.5       -239.6 / -290.3     -497.2 / -594.5
hold fall             0.5    60.0 / 28.9         -145.7 / -183.9     -424.7 / -487.3
hold fall             1.5    113.9 / 88.4        -89.3 / -121.3      -370.4 / -420.8
====================  =====  ==================  ==================  ==================

At all 144 entries of the four tables the pass_fail value lies below
pushout's, by 1.8 to 97.3 ps, because pass_fail accepts any delay that still
ends inside the window. Against the kit's tables the pass_fail setup median
is 19.9 ps and the hold median 34.4 ps (kit report of the full pass_fail
file at run fingerprint 34669e06), against 17.8 and 11.1 ps under pushout
(``make sample`` at run fingerprint 9f590ef2). The kit's tables follow a 10%
pushout (its ``violation_delay_degrade_pct``), and under pass_fail the hold
group misses the 30 ps bound, so a pass_fail library of dfxtp_4 would leave
the cell out. No pass_fail library is written in CI or handed over, and the
miss stands on the pending list
(``kit:extracted_c/pass_fail/sky130_fd_sc_hd__dfxtp_4/tt/D:hold_rising``)
until a pass_fail library of the cell passes or the spec rules pass_fail
libraries out of the hand-over set. The full pass_fail run is a make target
of its own
(``make build/verify/extracted_c/pass_fail/sky130_fd_sc_hd__dfxtp_4.kit.json``)
outside ``make sample``, so CI holds no such report and names the row as not
judged. .ci/run checks the row against the report whenever one is in
build/verify/. The pass_fail
tables all pass the unseen-point gate (worst setup -2.7 and 3.5 ps, hold 2.3
and -2.9 ps against 5 ps, points report of the same file at run fingerprint
34669e06).

One point shows the difference in its waveform (setup rise, clock and data
slew 0.5 ns). ``tests/cases/issue_cases/criterion_waveform.py`` runs the trial
at four data leads with the pass_fail window (1321.2 ps from the clock edge)
and measures Q with its own code.

==================  ==========  ==========  ==========  ===========================
Trial               Data lead   Clock-to-Q  Pushout     Q within 10% of VDD
==================  ==========  ==========  ==========  ===========================
relaxed             1833.3 ps   440.4 ps    0%          469.8 ps after the clock
pushout setup       98.4 ps     484.1 ps    +9.9%       513.5 ps
pass_fail setup     79.1 ps     753.4 ps    +71.1%      783.3 ps
1 ps later          78.1 ps     none        none        never, Q stays low
==================  ==========  ==========  ==========  ===========================

Between 98.4 and 79.1 ps the master latch still captures the new value, but
ever more slowly, so the clock-to-Q stretches from +10% to +71%. Pushout stops
where the stretch reaches 10%. Pass_fail goes on to the lead at which the
latch no longer captures at all. There the flip-flop is close to metastable,
yet Q settles 783 ps after the clock, 538 ps before the window ends. One
picosecond later the latch keeps the old value and Q never rises. Within the
search's 0.5 ps resolution the pass_fail setup is therefore the lead at which
capture fails, and the window length does not move it at this point.

Settled starts and measured drive
---------------------------------

A trial is only as good as its starting state. Every output must be within
10% of VDD of its old rail when the measured clock ramp begins, or the trial
fails and names the output, its voltage and how its lead was set. That check
catches a gross error only. The lead itself is sized so that the output has
settled far closer than that.

Each run first probes the drive of every output. A probe is a delay trial at
the fastest slew of the arc's grid and at its smallest and at its largest
load. It measures the settling time, from the clock edge until the output
stays within 0.2% of VDD of its new rail. The probe starts with a lead and a
window of 1 ns and doubles both, up to 7 times, until the output has settled
at the start and at the end of both swings. The settling time at any other
load is interpolated linearly between the two probes (extrapolated above the
largest, held below the smallest). Every trial then places its measured clock
ramp at least 1.5 settling times after the edge that last moved an output, and
a delay window lasts the clock ramp plus 1.5 settling times. No setting
depends on the cell, so a drive variant needs no spec edit. A window that is
too short names its length, the load and the ``[stimulus]`` setting in the
error.

=====================  =================  =================
Probed settling time   0.5 fF             0.54658 pF
=====================  =================  =================
dfxtp_4, plain         0.282 ns           4.81 ns
dfxtp_4, C-only        0.428 ns           4.93 ns
dfxtp_1, plain         0.214 ns           18.5 ns
=====================  =================  =================

The dfxtp_4 rows come from ``make sample`` (run fingerprint 8f58a7f9 for
C-only, the plain run from the same code). The dfxtp_1 row comes from one
run of its probes outside CI, with the description in ``tests/cases/cells``.
The flow test ``test_lower_drive_flop_settles_at_three_times_its_load_range``
repeats that probe on every CI run.

The fixed lead that this replaced (1 ns after the initialising edge) left the
dfxtp_4 output short of its rail at the largest load. The table gives the
C-only cell_rise at 0.54658 pF, down the slew rows, from the hand-over library
before the change (run fingerprint 95113d16) and after it (``make sample``,
run fingerprint 8f58a7f9).

=============  ==========  ==========  ==========
Clock slew     Before      After       Change
=============  ==========  ==========  ==========
0.01 ns        1297.9 ps   1321.1 ps   +23.2 ps
0.0230506 ns   1304.7 ps   1326.1 ps   +21.4 ps
0.0531329 ns   1319.4 ps   1337.2 ps   +17.8 ps
0.122474 ns    1350.5 ps   1362.2 ps   +11.7 ps
0.282311 ns    1401.8 ps   1406.6 ps   +4.8 ps
0.650743 ns    1465.8 ps   1466.7 ps   +0.9 ps
1.5 ns         1534.6 ps   1534.8 ps   +0.2 ps
=============  ==========  ==========  ==========

The plain netlist moved the same way, from 1199.4 to 1216.2 ps at the fastest
slew. A second simulation of that plain point through ``ngspice -b``, with its
own deck and 30 ns between the initialising and the measured edge, gives
1216.14 ps against the bench's 1216.17 ps, and 671.10 ps against 671.02 ps for
cell_fall (``tests/test_settled_start_batch.py``). Slews and cell_fall moved by
0.1 ps or less.

The longer lead also moved the setup at the fastest clock and data slew of the
C-only cell, from 89.3 to 71.7 ps (rise) and from 162.2 to 109.8 ps (fall).
The old trial placed that measured edge 0.67 ns after the initialising edge,
before the cell's internal nodes had settled, while its relaxed reference came
later, so the pushout was overstated. No other constraint entry changed. We
then swept the clock's low phase before the measured edge (a sweep run once
outside CI, clock slew 0.01 ns, data slews 0.01 and 0.5 ns, setup and hold
with data rising and falling). From the bench's 0.2 ns up to 2 ns, setup and hold moved by 1.2 ps at
most in either flavour. At 0.1 ns the plain setup rise grows by 2.9 ps.

Recorded inputs
---------------

The result file and the Liberty ``comment`` record a sha256 for each input
of the run: the deck templates, the model files (followed recursively from
``sky130.lib.spice``), the package source, the spec and configuration, the
cell description, the cell's netlist block, the ngspice version string, and
the kit's Liberty of the corner and LEF (thresholds, units and area are read
from them).
The fingerprint is the hash of all of them, of the list of tables run and of
the criterion's settings, so that a partial run (``--tables
delay,capacitance`` or ``--only``) never shares a full run's fingerprint, and
the two criteria of one configuration never share one. The result file records the tables, and the writer and the
kit gate refuse a result that lacks a table, arc or pin capacitance that the
cell description declares. A committed library whose fingerprint differs from
a fresh run's is stale, whichever input moved.

The result file also carries ``measured_sha256``, a sha256 over every other
field of the file. The kit gate and the writer recompute it and refuse a file
whose digest is missing or differs, so a value edited after the run is never
taken as measured. The writer records that digest in the cell's comment entry
with a sha256 of the cell group it wrote (``cell_group_sha256``), and merge
recomputes the latter from the text and refuses a library whose cell was
edited after writing, and a sha256 of the library header, which merge
checks the same way. The kit report carries the digest of the results it
judged and one of its own. The writer, which takes its leave-out list from
the report, and the pending check recompute them, so a verdict edited after
the gate, or a report of other results, is refused. The writer also refuses a
delay or transition table
with a value that is not positive or that falls as the load grows, naming
the point.

Every per-cell library is named after the kit's library and its cell
(``vetch_sky130_fd_sc_hd__tt_025C_1v80__dfxtp_4``), so OpenSTA can read two
of them together, and the merged library after the kit's library alone
(``vetch_sky130_fd_sc_hd__tt_025C_1v80``). Merge compares the configuration,
flavour, criterion, method, reltol and tstep of every entry, and every
recorded input except the cell's own (the cell description, its netlist block
and the fingerprint over them). One model library, ngspice version, kit
Liberty and LEF, deck template, spec and package source therefore stand
behind a merged library, and a difference stops the merge with the input and
both files named. A write or merge that fails leaves no file at its output,
so an earlier library of that target is never merged by mistake.

Run stages
----------

A run is a sequence of stages, each one function:

================  ==================  ===============================================
Stage             Module              Work
================  ==================  ===============================================
prepare           settings.py         reads and checks the spec, configuration,
                                      criterion, description, netlist, models, LEF
                                      and the kit's Liberty, and builds the workers'
                                      job
plan              plan.py             kit grids, comparison grid inside the range
                                      corner's index, drive probes, starting and
                                      comparison rows, capacitance jobs and every
                                      table's planned searches. Nothing is simulated
starting tables   characterise.py     drive probes, then every planned row and
                                      capacitance job on the pool
refinement        characterise.py,    rounds at midpoints (jobs and points in
                  tables.py           tables.py)
convergence       characterise.py,    the sample at the finer tstep, judged against
                  tables.py           each table. A failure stops the run
result file       characterise.py     tables, capacitance, fingerprint and digest,
                                      written under a temporary name
================  ==================  ===============================================

The worker pool, the target lock and the progress lines (``runner.py``)
serve the run and the unseen-point gate alike. The kit gate (``kit_gate.py``)
and the unseen-point gate (``points.py``) hold their comparisons and reports,
and one command line (``python -m vetch.verify``) dispatches both. No module
of the package imports one that imports it back
(``tests/test_module_imports.py``).

Checks before the first trial
-----------------------------

A run reads and checks all its inputs before it starts a worker, and a bad
input stops it with a message that names the input and file, before anything
is written. The checks are:

- The cell's ``.subckt`` block must end with ``.ends`` and may hold only
  element lines, ``.param`` and ``.model``. Any other card (``.temp``,
  ``.option``, ``.tran``, ``.ic``, ``.include``, ``.control`` and the like)
  would change every trial of the run, so it is refused.
- The kit Liberty's ``nom_voltage``, ``nom_temperature`` and every
  ``operating_conditions`` group must match the corner's VDD and temperature.
  The writer checks the same.
- Input and output thresholds lie between 0 and 100%, and each slew's lower
  threshold lies below its upper one. Every ``[stimulus]`` setting is a
  positive number. Every slew of a grid is positive and no load is negative.
- The cell description holds only known keys, non-empty pin lists, and every
  port of the netlist in exactly one of ``inputs``, ``outputs`` and
  ``supplies``. Each arc names pins of the right direction and a Liberty
  ``timing_type``, and the layout of the cell's kind must have a stimulus
  for it. The kind must have a layout, which is checked as soon as the
  description is read.
- ``--tables`` names only ``delay``, ``constraint`` and ``capacitance``, and
  only tables that the description declares. ``--workers`` is a positive
  whole number, checked before anything is read or removed.
- The pushout percent lies above 0 and below (window_factor - 1) x 100%
  (200% with the window at three relaxed delays), since a larger pushout
  could not end inside the trial window. Under pass_fail the window factor
  must exceed 1.
- ``[convergence]`` holds positive bounds, a tstep factor between 0 and 1, a
  sample resolution below half the constraint bound, and sample positions
  between 0 and 1 that land on index points of every starting index. The
  ``max_steps`` halvings must bring the least refinement bracket, widened
  ``max_widen`` times, down to the sample resolution (14 halvings for the
  committed settings, against 24).
  ``[drift]`` holds rising lists of positive slews and loads and a corner of
  the spec, and every comparison point lies inside the kit's index of each
  table at that corner. A missing section or key is named.
- ``--only`` names tables of the cell, as the budget names them.
- ``[search]`` holds a positive resolution and seeded span, whole numbers of
  halvings and widenings, and a first bracket whose ends are in order. Its
  ``max_steps`` halvings must bring the seeded bracket, the first bracket and
  both after ``max_widen`` widenings down to the resolution, as the
  bisection stops (19 halvings for the widened first bracket with the
  committed settings, against 24).
- The model library defines the corner's section (``.lib tt`` to ``.endl``).
- A delay arc's data pin is not the clock, a constraint pin is not its own
  related pin, and the pin that an edge delay, a setup or a hold moves is
  named in ``next_state`` (``data_in`` for a latch). The flip-flop layout
  times every clocked arc from the cell's clock and a clear arc from the pin
  that asserts the clear. Its side states come from the next-state function
  and a ``when`` keeps those where it holds, so an arc whose ``when`` leaves
  no switching state is refused. Its timing types must fit the edge of
  ``clocked_on``. The latch layout holds every input other than its enable
  and data low, so it refuses a ``when``.
- Every expression of the description (functions, ``clocked_on``,
  ``next_state``, ``clear``, ``preset``, ``enable``, ``data_in``, each
  ``when`` and the test cell's ``next_state``) must parse, and an error names
  the file and the key (``dfxtp_4.toml [functions] Q: '(IQ': unclosed
  parenthesis``).
- An arc written twice (the same pin, related pin, timing type and ``when``,
  blanks aside) is refused, naming both entries.
- A clock gate's statetable is checked against its type at every level of
  clock, enable and stored state. For ``latch_posedge`` the next state
  follows the enable while the clock is low and holds while it is high, and
  ``latch_negedge`` the other way round. Every level must be covered by a row,
  and a row that contradicts, or holds an edge value, is refused. Some output
  function must name the internal node.
- On a scan flip-flop the test cell's ``next_state`` must equal the cell's
  next state with the scan enable inactive (low, or high where its
  ``signal_type`` is ``test_scan_enable_inverted``), at every level of the
  other inputs and the state. The pin typed ``scan_in`` must be the one the
  next state follows with the scan enabled, and a pin typed ``data`` the one
  it follows with the scan disabled. A level at which the next state holds
  the stored value instead is allowed, so that a data pin of an enable
  flip-flop passes.
- A cell with a clear runs the clear check above as its first trial.

Every trial of the cache carries a sha256 of its stored vectors, which is
checked on each read. An entry that fails it, or does not parse, is removed,
reported on standard error and simulated again.
Each worker runs in the folder of its slot (``build/run/CONFIG/CRITERION/CELL/worker-N``).
The run folder is cleared when a run starts, and a slot's folder when its
worker starts, so folders do not pile up.

A run holds an fcntl lock on ``build/results/CONFIG/CRITERION/CELL.lock``,
with its process id and command line in the file, from before its run folder
is cleared until its result is written. A second run of the target fails at
once and names the first. The kernel drops the lock when the holder dies, so
a run killed by a batch scheduler leaves no stale lock. Result files and
cache entries are written under a temporary name and renamed. A run stopped
by SIGTERM or SIGINT kills its workers, removes the temporary files they were
writing and exits with one line and status 143 or 130. Workers ignore SIGINT
and die with their parent, and a run removes the temporary entries that dead
processes of its host left in the cache.

The kit's Liberty
-----------------

One reader (``vetch/liberty/reader.py``) reads the kit's Liberty of a corner.
It parses the library group once, up to the first cell, and a cell's timing
groups when they are asked for, with every table in seconds and farads and
its first index the related pin's slew. The run takes the thresholds, the
corner check and the grids from it, the kit gate the tables it compares, and
the writer the header attributes it carries into the written library, in the
reader's own list. The merge uses its brace matching and parse check. The
timing types, their table names and the table variables are one list
(``vetch/spec.py``), used by the description check, the writer and the kit
gate alike. A missing file, a file without a library group before its first
cell and a header that does not parse each stop the run with the file's name.

The writer only writes. The kit gate's report decides which groups miss, the
cell's area comes from the result file (taken from the kit's LEF by the run),
and each Liberty group (library, operating_conditions, lu_table_template,
cell, ff or latch, pg_pin, pin, timing and each table) has its own function.

Failed trials
-------------

A trial that fails, in ngspice or in its measurement, writes its whole deck
into its worker's folder as ``failed-K.sp``, and the error ends with the
deck's path and the command that reruns it (``cd FOLDER && ngspice -b
failed-K.sp``). The deck holds the testbench with every parameter set to the
trial's value, a ``.save`` of the vectors the worker reads, and a control
block with the trial's ``tran`` and a ``write`` of those vectors to
``failed-K.raw``. The folder gets a ``.spiceinit`` with the settings the
session uses. A search whose bracket cannot be confirmed writes the deck of
its last trial. The flow tests rerun such decks: a negative load makes both
the session and ``ngspice -b`` stop with the same ``Timestep too small`` line,
and a delay trial whose output has not settled gives the same output voltage
at the stop time in both.

A run prints one line for each job it finishes (a drive probe, a table row, a
refinement point, a comparison row, a convergence point or a capacitance
state), with the jobs and trials done and
the time since the run began.

Grids
-----

Every table starts on the kit's index of the same timing group of that cell
at that corner, read from the kit's Liberty when the run starts. Only the
index points are read, never the values. The load index follows the drive
(dfxtp_4 goes to 0.54658 pF at tt, dfrtp_1 to 0.1748757 pF), so each cell is
characterised over its own range and compared with the kit on every point.
Where the tables of one kit group hold different points, the grid takes them
all. The kit gate fails when it compares fewer points than the kit's table
holds, and its report gives both counts.

Refinement
----------

After a table is measured on the kit's index, refinement halves its grid.
Every point of the halved grid that is not measured yet is searched (or, for
a delay arc, simulated) directly: the midpoint of each interval on every index
line of the other axis, and the centre of each cell. Each is judged against
bilinear interpolation of the current index. A midpoint whose error exceeds
the bound (5 ps for setup and hold, the larger of 5% and 2 ps for delay and
slew) joins its axis. A centre that misses where no edge midpoint of its
lines did joins both axes, because its error cannot be told apart by axis.
Every point of the new grid has then been measured, so the table is complete
at once. Rounds repeat until nothing joins, up to ``[refinement] rounds``
(4). The four delay tables of an arc come from one trial a point and share
one index, so a miss in any of them adds the point to all four. Each
constraint table has its own index.

A refinement search is seeded by a biquadratic estimate from the 3x3 index
points nearest it. Its bracket's half width is half the distance between that
estimate and the bilinear value, kept between 2 ps (``[refinement]
least_span_ns``) and the seeded span of 40 ps, and is widened as any bracket
when the estimate is wrong. The result file records every judged point with
its error, and the trials of every search by stage and seeding.

The table gives the final constraint indexes of dfxtp_4 at tt from ``make
sample`` at run fingerprint 241bff57 (C-only; 8b92760a plain). Both axes
start at 0.01, 0.5 and 1.5 ns. Round 1 missed in every constraint table (15
of its 16 points in the C-only setup rise table, worst 24.9 ps), and the last
round that ran missed nowhere. The delay tables (7x7 on the kit's index)
missed at no midpoint in round 1 (worst 9.5 ps against a bound of 5% of
about 300 ps and more), so they keep the kit's index.

===============================  ===========  ======  =====================================
Table                            Flavour      Rounds  Points added (ns)
===============================  ===========  ======  =====================================
D setup_rising rise_constraint   C-only       3       0.1325, 0.255, 1.0 on both axes
D setup_rising fall_constraint   C-only       3       clock 0.1325, 0.255, 1.0; data 0.255,
                                                      0.75, 1.0
D hold_rising rise_constraint    C-only       3       0.1325, 0.255, 1.0 on both axes
D hold_rising fall_constraint    C-only       3       clock 0.1325, 0.255, 1.0; data 0.255,
                                                      0.75, 1.0
D setup_rising rise_constraint   plain        4       clock 0.07125, 0.1325, 0.255, 1.0;
                                                      data 0.1325, 0.255, 1.0
D setup_rising fall_constraint   plain        4       clock 0.07125, 0.1325, 0.255, 1.0;
                                                      data 0.255, 0.75, 1.0
D hold_rising rise_constraint    plain        3       clock 0.1325, 0.255; data 0.1325,
                                                      0.255, 1.0
D hold_rising fall_constraint    plain        3       clock 0.1325, 0.255, 1.0; data 0.255,
                                                      1.0
===============================  ===========  ======  =====================================

The constraints bend most below a clock slew of 0.5 ns, which the kit's
three-point index cannot follow. The kit's index points keep their values, so
the kit gate figures are unchanged (C-only CLK->Q 2.3%, setup 17.8 ps, hold
11.1 ps).

Unseen points
-------------

``vetch verify points`` checks each written table at points that no search
visited. In every cell of the final index it takes the point one third of the
way into the cell along both axes, so the first and last intervals of both
axes are checked, and a third of an interval is never a dyadic fraction, so
no refinement point is ever one of them. Each point is searched or simulated
again, with a measurement of its own that shares the testbench and the
simulation with the run but none of the run's event or criterion code, and
compared with bilinear interpolation of the table under the same bounds as
refinement. A table that misses leaves its cell out of the written library
and stands on the pending list with its worst error and point.

Every table of dfxtp_4 at tt passes in both flavours (``make sample`` at
run fingerprint 241bff57 C-only and 8b92760a plain, reports
``build/verify/CONFIG/pushout/sky130_fd_sc_hd__dfxtp_4.points.md``). The error
is the table minus the direct value.

=================  ======  ======  ======================  ======================
Table              Bound   Points  Worst, C-only           Worst, plain
=================  ======  ======  ======================  ======================
cell_rise          5%      36      -7.4 ps (bound 25 ps)   -5.7 ps (bound 16.6 ps)
cell_fall          5%      36      -8.9 ps (bound 27.2)    -7.0 ps (bound 17.2)
rise_transition    5%      36      +0.9 ps (bound 4.62)    +0.8 ps (bound 4.26)
fall_transition    2 ps    36      -0.5 ps                 -0.4 ps
setup rise         5 ps    25, 30  +2.8 ps                 -2.7 ps
setup fall         5 ps    25, 30  +4.0 ps                 +2.6 ps
hold rise          5 ps    25, 20  +2.3 ps                 -3.1 ps
hold fall          5 ps    25, 20  -2.3 ps                 +3.5 ps
=================  ======  ======  ======================  ======================

The delay tables' worst points lie in the last slew interval (0.65 to 1.5
ns). The gate's own delay measurement agrees with a ``.meas`` rerun of the
same trial through ``ngspice -b`` to 0.0001 ps at one point, and its setup
search gives the bench's value at another
(``tests/test_verify_points.py``).

The project's own direct searches at the points of both review draws (seeds
7211 and 90417, 15 points, ``tests/cases/issue_cases/review_draw.py``) are
within 3.6 ps of the refined C-only tables at all 60 values (run
fingerprint 241bff57). Against the 3x3 tables the same searches missed by up
to 17.1 ps.

Convergence
-----------

Every run checks its time step on a fixed sample of each table, listed in the
spec (``[convergence] sample``): the four corners and the centre of the
starting index, which for the kit's 3x3 constraint and 7x7 delay indexes are
index points. A sample position that falls between index points fails the run
before its first trial. The sample runs again at ``tstep_factor`` (0.5) times
the configuration's tstep, 2.5 ps for both configurations. A delay point is
simulated once more and its four tables are compared with their values. A
constraint point is searched again at both time steps, seeded by its table
value, to ``resolution_ns`` (0.05 ps), because two searches at the table's
0.5 ps resolution from different brackets can differ by the resolution
alone, half the bound. A difference over 1 ps for a constraint, or over the
larger of 0.5% and 1 ps for a delay or slew (0.5% of the finer value), fails
the run with every failing table and point named, and no result is written.
The result file holds every sample test and each table's largest
difference.

The largest difference of each table of dfxtp_4 at tt, run value minus the
value at 2.5 ps, with the place (slew in ns, and load in pF or data slew in
ns), from ``make sample`` at run fingerprint b625682a (C-only) and bc7b23e0
(plain), and the full pass_fail file at ec5ed883:

=================  ==============================  ==============================  ==============================
Table              C-only, pushout                 Plain, pushout                  C-only, pass_fail
=================  ==============================  ==============================  ==============================
cell_rise          -0.30 ps (0.01, 0.0005)         +0.24 ps (0.1225, 0.01653)      -0.30 ps (0.01, 0.0005)
cell_fall          -0.22 ps (0.01, 0.5466)         +0.28 ps (0.1225, 0.01653)      -0.22 ps (0.01, 0.5466)
rise_transition    +0.66 ps (0.01, 0.0005)         +0.87 ps (0.01, 0.0005)         +0.66 ps (0.01, 0.0005)
fall_transition    +0.27 ps (0.1225, 0.01653)      +0.41 ps (1.5, 0.0005)          +0.27 ps (0.1225, 0.01653)
setup rise         -0.50 ps (1.5, 0.01)            -0.78 ps (1.5, 0.01)            -0.53 ps (1.5, 0.01)
setup fall         -0.53 ps (1.5, 0.01)            +0.69 ps (0.01, 1.5)            +0.56 ps (0.01, 1.5)
hold rise          +0.50 ps (1.5, 0.01)            +0.78 ps (1.5, 0.01)            +0.53 ps (1.5, 0.01)
hold fall          +0.37 ps (1.5, 0.01)            -0.94 ps (0.01, 1.5)            -0.56 ps (0.01, 1.5)
=================  ==============================  ==============================  ==============================

Every table passes. The delay bounds are 1 ps at most of these points and
1.3 to 4.0 ps at the larger delays. The plain hold fall comes within 0.06 ps
of its bound, so a slower corner or a smaller reltol may need a finer tstep.

Comparison grid
---------------

The spec's ``[drift]`` section holds one comparison grid: clock and data
slews of 0.05 and 0.5 ns for constraint tables, and input slews of 0.05 and
0.5 ns with loads of 5 and 50 fF for delay tables. The points are absolute
and the same for every configuration and corner, and each must lie inside
the kit's index of its table at ``range_corner`` (tt), which the run checks
before its first trial. Every run measures them directly in its first round
of jobs, beside the starting index, one row a clock or input slew, with no
refinement and no interpolation. Each arc of the result file holds them under
``comparison``. Comparison mode matches two result sets on these points
alone.

Comparison mode
---------------

A configuration (``spec/configs/NAME.toml``) sets every input that the
statement of work lets change. The bench reads these keys:

======================  ==========================================================
Key                     Meaning
======================  ==========================================================
``based_on``            another configuration whose keys this one takes, its own
                        keys set over them
``corner``              tt, ss or ff, a corner of spec/bench.toml
``flavour``             ``plain`` (the kit's netlist) or ``extracted_c``
``method``              ``trap`` or ``gear``
``reltol``              ngspice's reltol
``tstep_ns``            the transient step (ngspice's tstep and largest step)
``cell_tstep_ns``       a table of cells that run at a tstep of their own
``models``              the model library, a path under the PDK root; the kit's
                        ``sky130A/libs.tech/combined/sky130.lib.spice`` when unset
``netlists``            a path pattern with ``{cell}``, or a table of cells and
                        replacement netlists (``tests/cases/...``)
======================  ==========================================================

A run's fingerprint hashes the spec and every configuration file of the
chain, the cell description, the netlist it simulates, every file that the
model library reads (followed through ``.lib`` and ``.include``), the deck
template, the package modules that a run imports (the writer, the gates and
compare are not among them, so a change to a report leaves results fresh),
the kit's Liberty and LEF, the ngspice version and whether the run is full or
comparison-only. ``vetch.characterise.present_fingerprint`` gives the
fingerprint that a run would record now without simulating anything.

A comparison-only run (``python -m vetch run --comparison-only``, or ``make
drift CONFIG=NAME`` for every cell of spec/cells) measures each table on the
comparison grid alone, with no kit index, no refinement, no unseen points and
no Liberty. Its drive probes stay on the kit's index (the least and greatest
load at its first slew), so its trials are exactly those of a full run's
comparison rows, and the trial cache serves one from the other. Its
convergence sample is taken at ``[drift] sample``, positions on the
comparison grid (its four points), because the spec's ``[convergence]
sample`` has a centre position between the grid's two points. Each table's
trial limit is planned from those points: four comparison searches and four
sample searches (eight for a constraint table, which searches each sample
point at both time steps), times its side states. The result goes under
``build/results/CONFIG/CRITERION/drift/``, records ``"mode": "comparison"``,
and the writer and both gates refuse it. A drift target runs every time, with
``--reuse``: a result already there is kept when its recorded fingerprint
equals the present one, and run again otherwise.

A run that fails after its inputs are read (a failed trial, a search that
finds no bracket, the convergence check, a trial limit) writes a failure
record beside its result path, ``CELL.failed.json``, holding its error text
and its fingerprint, with a digest. A run that measured every table and
failed only its convergence check also keeps its comparison tables and
capacitance states there. A later run of the target removes the record. A
worker that died past its restarts, or an error of the machine such as a full
disk, writes none, so it is never reported as drift.

``python -m vetch compare A B`` reads, for every cell of spec/cells (or
``--cells``) on each side, the records whose fingerprint is the present one,
and compares like with like: of the kinds of run (comparison-only or full)
that both sides hold, one where either side's run failed (a cell whose full
run no longer passes has drifted, even where its comparison-only run
passed), else the comparison-only runs, else the full runs. A side that
holds no kind of the other's gives its own. It refuses, naming both sides and writing nothing, when a cell
has no such record on a side, when the two sides' comparison grids or
criteria differ, or when a file is garbled or altered (its digest). It
matches delay and constraint arcs by cell, pin, related pin, timing_type,
when and table, and capacitance by cell, pin, side state and direction.
Each arc's delta is B minus A at every comparison point, and the report gives
the signed delta of largest magnitude and its point (on equal magnitudes the
first point in grid order). The class of an arc picks its threshold from
``[drift.thresholds]``: setup (``setup_*``), hold (``hold_*``), delay
(``cell_rise`` and ``cell_fall`` of every delay arc), slew (the transitions)
and capacitance. An arc drifted when its delta's magnitude is over its
threshold. An arc on one side only is missing and drifted. A cell whose run
failed on one side has every arc of the other side reported missing and
drifted with that error, since a cell that stops converging under a new
configuration is drift too; where the run failed only its convergence
check, its deltas are reported beside the error. The report goes to
``build/compare/A__B/``:
drift.md, drift.csv, drift.json (with a digest) and one histogram a class
(PNG, the threshold drawn at plus and minus its value, the missing count in
the title). The command prints the drifted arcs by name and a count a class,
and exits 1 when any arc drifted, 0 when none did and 2 on an error.
drift.md gives, cell by cell, each side's record, settings (corner, flavour,
method, reltol, tstep, model library) and fingerprint. ``python -m
vetch.pending check-drift`` holds a report to its case by measured deltas:
every arc over its threshold (``--every-arc``), or drift in the named cells
alone (``--only-cell``, each named cell with at least one arc over its
threshold). A missing arc never meets a case, and the report must hold
exactly the cells named by ``--cell``, or every cell of spec/cells. An arc
that breaks the case needs its own row in signoff/pending.

Noise and thresholds
~~~~~~~~~~~~~~~~~~~~

The thresholds of ``[drift.thresholds]`` must stay above the bench's own
noise. ``python -m vetch.noise measure --results R --out N`` measures it
within the configuration of one result: every comparison point of every
constraint table is searched again from the first bracket shifted by
0.01743 ns (a shift that falls between the bisection's own offsets, so the
search ends on other trials), and again from the unshifted bracket at tstep
times ``[convergence] tstep_factor`` (half); every delay and slew point and
every capacitance state is simulated again at half the tstep. The noise of
an entry is the value measured again minus the result's. ``python -m
vetch.noise check N...`` fails a class whose threshold is below twice its
largest noise over the reports given. A trap against gear run is a
comparison case, never the noise.

The noise reports, largest noise a class (the result's fingerprint names the
run, and the three dlxtn_1 rows come from runs of the latch layout whose hold
trial writes the captured value first; setup, hold, delay and slew in ps,
capacitance in fF):

===============  ========  ===========  =======  =======  =======  =======  ===========
Configuration    Cell      Fingerprint  Setup    Hold     Delay    Slew     Capacitance
===============  ========  ===========  =======  =======  =======  =======  ===========
baseline         dlclkp_2  4222f7b0     -0.33    +0.29    +0.04    -0.09    -0.0002
baseline         dlxtn_1   c2ab3a73     -0.29    +0.29    -0.10    -0.13    +0.0001
extracted_c      dfrtp_1   90634421     -0.31    +0.31    -0.17    -0.26    +0.0011
extracted_c      dfxtp_4   d6fb4b64     +0.29    +0.37    -0.19    -0.48    +0.0013
extracted_c      dlclkp_2  d4d52fb3     +0.23    +0.29    +0.15    -0.31    -0.0005
extracted_c      dlxtn_1   54ec0be4     -0.59    +0.59    -0.44    -0.38    -0.0004
extracted_c_ss   dfrtp_1   9ff42e5e     -0.29    -0.29    +0.20    -0.22    -0.0006
extracted_c_ss   dfxtp_4   3bb3bb0c     +0.59    -0.29    -0.12    -0.28    -0.0004
extracted_c_ss   dlclkp_2  5cf20330     +0.29    +0.49    +0.18    -0.29    +0.0006
extracted_c_ss   dlxtn_1   b2037eb4     -0.29    +0.29    -0.17    -0.30    +0.0012
extracted_c_ss   edfxtp_1  c64d5f8a     +0.59    +0.55    +0.15    -0.12    +0.0011
extracted_c_ss   sdfxbp_1  ea13496d     -0.33    +0.55    -0.22    -0.29    +0.0011
===============  ========  ===========  =======  =======  =======  =======  ===========

Over these reports the largest noise is 0.59 ps for setup and for hold
(dlxtn_1, C-only at tt), 0.44 ps for delay, 0.48 ps for slew and 0.0013 fF for
capacitance, and the thresholds are 3 ps (setup), 3 ps (hold), 2 ps (delay),
3 ps (slew) and 0.005 fF (capacitance), 3.8 to 6.3 times the noise.
``vetch.noise check`` passed on each of these reports when it was made. The capacitance
threshold was first set at 0.02 fF; the tt against ss case showed that it
hid real changes of sdfxbp_1's D and SCD capacitance with SCE high (-0.009 to
-0.016 fF, against a noise of 0.0013 fF), so it is 0.005 fF. The thresholds
are not part of a run's fingerprint, since only compare reads them.

The noise of the plain dfxtp_4, dfrtp_1, edfxtp_1 and sdfxbp_1 and of the
C-only edfxtp_1 and sdfxbp_1 at tt could not be measured: one of their
searches at half the tstep stops inside ngspice ("Timestep too small" at the
start of an input ramp, pending row ``brief:ngspice:timestep_breakpoint``).
The same trial of the plain dfxtp_4 runs at 5 ps and at a maximum step of
2.4 ps, and stops at 2.5 ps; ``tests/test_timestep_breakpoint.py`` holds it
as a listed miss. CI measures the noise of its own ss run of dfxtp_4 and
checks the thresholds against it.

Cases
~~~~~

Both cases ran on the six cells of spec/cells, and their reports are
committed under doc/drift/, each naming every run's fingerprint and settings
cell by cell.

*Case a, tt against ss, hand-over flavour*
(``doc/drift/extracted_c__extracted_c_ss/drift.md``): the tt side is the full
C-only runs at tt (configuration ``extracted_c``, dfxtp_4 at run fingerprint
d2b14aa9), but for edfxtp_1, whose tt side is a comparison-only run, and the
ss side comparison-only runs of configuration ``extracted_c_ss`` (dfxtp_4 at
644f191d). Every one of the 210 arcs drifted,
each by a measured delta. The smallest margin of each class: delay 68 times
its threshold (dlclkp_2 CLK->GCLK cell_fall +136.2 ps), slew 13 times (dfxtp_4
CLK->Q fall_transition +39.0 ps), setup 35 times (dlclkp_2 GATE setup fall
+106.0 ps), hold 15.6 times (sdfxbp_1 D hold under !SCE fall -46.9 ps) and
capacitance 1.8 times (sdfxbp_1 SCD with SCE high, fall -0.009 fF). The first
ss run of edfxtp_1 failed its drive probe: with the 0.4 ns initialising clock
pulse of ``[stimulus] settle_ns``, its Q had not moved when the clock fell at
ss, so it kept its DC level; ss now sets ``settle_ns = 1.0`` in
``[corners.ss]``, which leaves every tt trial as it was. A library engineer
reads from case a that every arc of the six cells moves far beyond the noise
between tt and ss, the capacitance least (1.8 to 17.7 times its threshold).

*Case b, one master-latch device of dfxtp_4 twice as long*
(``doc/drift/baseline__long_master/drift.md``): configuration ``long_master``
is the drift baseline with dfxtp_4's netlist replaced by
``tests/cases/drift/sky130_fd_sc_hd__dfxtp_4_long_master.spice``, which
``tests/cases/drift/make_long_master.py`` writes from the kit's plain
netlist with X28 (the master input pass pMOS, pfet_01v8_hvt, between the
inverted D and the master node, gated by the buffered clock) at l=0.3 um in
place of 0.15 um, after an operating point on the copy. Five of the 210 arcs
drifted, all of dfxtp_4: D setup rise +9.94 ps and fall +22.95 ps, D hold
rise -11.41 ps and fall -16.45 ps (each at clock and data slews of 0.5 ns),
and CLK->Q cell_fall +5.30 ps (0.5 ns, 50 fF). Its CLK->Q cell_rise (+1.14 ps)
stays under the 2 ps threshold, the slews move by 0.02 ps or less, and D's
capacitance with CLK low moves by -0.0039 fF, under 0.005 fF. Every other
cell's delta is zero, since its trials are the baseline's own. A slower
master input moves setup and hold by 10 to 23 ps and hardly the output, and
the report shows it arc by arc. ``tests/test_case_b_second_way.py`` measures
the D setup fall delta again with the unseen-point gate's own code on both
netlists (+23.14 ps against the report's +22.95 ps).

*What CI compares.* A comparison-only run of the six cells at ss costs
7,679 trials (the budget note), too many for the 45 minutes that CI has on 2
cores, so CI compares dfxtp_4 alone at tt and ss (its tt side the sample's
full C-only run) and case b on dfxtp_4 and dfrtp_1, and holds both to their
case with ``check-drift``. The six-cell reports above were made outside CI
and are committed.

*The drift baseline.* The plain flavour of every cell now gives a result: dfxtp_4
and dfrtp_1 at 5 ps, and dlxtn_1, dlclkp_2 and edfxtp_1 at 2.5 ps
(``cell_tstep_ns`` of the baseline), where each passes its convergence sample
in a full run. The plain sdfxbp_1 misses its sample at 5 ps (CLK->Q_N
rise_transition +1.068 ps, D and SCD hold fall -1.094 ps, bound 1 ps), and at
2.5 and 2 ps one of its trials stops inside ngspice, so it stays at 5 ps: its
comparison-only run passes there, and its full run fails (pending row
``brief:convergence:baseline_tstep``).

Trial limit
-----------

Every table of a run has a limit of ``[limits] search_trials`` (16) times the
searches the run plans for it, so a run that would overrun fails after the
job that crossed the limit, naming the table and its count. A table plans its
starting index, its comparison grid (one search a point) and its convergence
sample (two searches a point for a constraint table, one trial a point for a
delay arc) when the run starts, and each refinement round adds the points it
asks for when it starts. A delay arc plans once for its four tables, and a
delay, capacitance or probe trial counts as one search. The unseen-point gate
plans one search an unseen point of the final index. Each count is multiplied
by the arc's side states, one for every arc of dfxtp_4. A comparison-only run
will be capped by its own points.

The limit first followed the final index at the round limit, which a 3x3
start with 4 rounds puts at 33x33, so a constraint table of about 135
searches had 17648 trials and a search that took ten times its share would
never have tripped it. Planned round by round, the C-only setup rise table of
the sample plans 135 searches (2160 trials) against the 1044 trials it used,
and such a search trips the limit within its first round
(``test_limit_follows_each_round_so_a_costly_search_trips_it_in_the_first_round``).
A single search is bounded by ``max_widen`` and ``max_steps`` besides.

A run can be limited to named tables (``--only 'D:setup_rising
rise_constraint'``, named as the budget names them), and then plans and runs
those alone, convergence and comparison grid included. Its result records
them under ``only``, and the writer and the kit gate refuse it, since a
library needs every table. CI runs the setup rise table of the C-only latch
dlxtn_1 under pass_fail beside the sample (``make pass-fail-table``), so that
the latch layout is simulated on every landing, and the unseen-point
gate judges it like any other table.

Kit gate groups
---------------

The kit gate judges each timing group of a cell at one corner (``CLK->Q``,
``D:setup_rising``, ``D:hold_rising``) and reports a figure for each. A cell
with any group that misses is left out of the written library whole, and
each missed group stands on the pending list with its figure. A flip-flop
written without its hold check or its launch arc would be timed by OpenSTA
as if that path were unconstrained, with no violation reported. The plain
dfxtp_4 misses all three groups at tt, so its library holds the header alone.

The latch and the clock gate at tt
----------------------------------

dlxtn_1 and dlclkp_2 were run in the hand-over flavour (``extracted_c``,
pushout 10%, tstep 5 ps, gear) with refinement, the convergence sample, the
kit gate and the unseen-point gate, as dfxtp_4 is. The dlclkp_2 figures come
from run fingerprint 95bcd4f7 on 3 workers, and the kit and points reports of
both cells are in ``build/verify/extracted_c/pushout/``. The first run of
dlxtn_1 was at cb67d6c7.
After changes that moved no trial, the runs at f28567ff (dlxtn_1) and
45bcf750 (dlclkp_2) took every trial from the cache, and their result files
and points reports equal those in every field but the inputs, fingerprint,
digest, wall time, worker count and trial split. After the side states
(Testbench) the runs at 3d79b603 (dlxtn_1) and eaa3e013 (dlclkp_2) again took
every trial from the cache. The dlxtn_1 figures below come from its run at
fingerprint 54ec0be4 on 4 workers (1677 trials simulated, 2691 from the
cache), and the committed dlxtn_1 library is from that run.
``tests/test_latch_written_hold.py`` searches the hold of the committed
library again with a deck of its own, from a just-written latch, at three
points of each hold table (a grid corner of each, and off-grid points in the
last interval of the rise table and the first of the fall table), and holds
it to 5 ps. ``signoff run signoff/vetch.toml`` judges the library at tt
(logic and arcs pass). A library of dlclkp_2 from its first run, before the
window change of the design review, written without the kit gate's leave-out
and judged by signoff in a configuration that was not committed, passed logic
and its 14 arc items. That does not put it in the hand-over set.

Under pass_fail the latch setup rise table (``make pass-fail-table``, run
fingerprint 18bdfe54, again from the cache at abf677b2) lies 10.0 to 14.9 ps below pushout's at all 36 points
the two indexes share, and passes the unseen-point gate (worst -2.3 ps).

=====================  =======  ================  ==========================  ============
Group                  Bound    Kit median        Kit worst                   Result
=====================  =======  ================  ==========================  ============
dlxtn_1 D->Q           10%      6.3%              13.5% (cell_rise)           pass
dlxtn_1 GATE_N->Q      10%      9.3%              14.9% (cell_fall)           pass
dlxtn_1 D setup        30 ps    25.0 ps           89.5 ps (fall, 1.5/1.5)     pass
dlxtn_1 D hold         30 ps    20.5 ps           90.4 ps (fall, 1.5/1.5)     pass
dlclkp_2 CLK->GCLK     10%      0.8%              4.9% (cell_rise)            pass
dlclkp_2 GATE setup    30 ps    36.7 ps           99.9 ps (fall, 1.5/1.5)     miss
dlclkp_2 GATE hold     30 ps    28.7 ps           92.7 ps (fall, 1.5/1.5)     pass
=====================  =======  ================  ==========================  ============

The constraint errors grow with the clock and data slews, as for dfxtp_4
(Kit agreement and netlist flavour in the plan), and are about 10 to 20 ps at
the fastest slews. The GATE setup group of dlclkp_2 misses the 30 ps bound,
so the clock gate is left out of the hand-over set and stands on the pending
list with its median. Its worst point is the falling GATE, which is judged by
the glitch bound: our setup at 1.5 ns clock and data slews is 407.1 ps against
the kit's 307.2 ps. No bound, window or glitch fraction was changed for it.

Every table of both cells passes the unseen-point gate. The worst errors are
-7.0 ps (D->Q cell_fall, bound 25.6 ps), -9.6 ps (GATE_N->Q cell_fall, bound
30.4 ps) and -12.7 ps (CLK->GCLK cell_fall, bound 26.4 ps) for delays, 1.5 ps
for slews, and 3.2 ps (dlxtn_1) and 3.4 ps (dlclkp_2) for constraints against
5 ps. The convergence sample's largest differences are 0.75 ps (dlxtn_1, hold
rise) and 0.87 ps (dlclkp_2, hold fall) for constraints against 1 ps, and
0.72 ps for slews. The refined constraint indexes are 6x5 to 7x5, and the
delay tables keep the kit's 7x7 index.

Pin capacitances are the largest over the side states: D 2.02 fF and GATE_N
1.98 fF on dlxtn_1, CLK 4.65 fF and GATE 1.91 fF on dlclkp_2 (the kit's tt
Liberty gives 1.80, 1.75, 4.13 and 1.81 fF).

The plain flavour of both cells fails its convergence sample at tstep 5 ps,
so no plain result is written. dlxtn_1's D->Q rise_transition at 0.01 ns and
0.5 fF is 16.212 ps against 15.157 ps at 2.5 ps, 1.05 ps over the 1 ps bound.
dlclkp_2's GATE hold fall at 0.01 ns clock and 1.5 ns data slew is -442.83 ps
against -441.51 ps, 1.31 ps over.
The plain flavour is the drift baseline, and it stands on the pending list
(``brief:convergence:baseline_tstep``) until its configuration sets a finer
tstep for these cells.

The scan, enable and clear flip-flops at tt
-------------------------------------------

sdfxbp_1, edfxtp_1 and dfrtp_1 were run in the hand-over flavour
(``extracted_c``, pushout 10%, tstep 5 ps, gear) with refinement, the
convergence sample, the kit gate and the unseen-point gate, each arc in its
side states (Testbench). The first full runs simulated 25978 trials for
sdfxbp_1 (1937 s on 3 workers), 25338 for edfxtp_1 (2717 s on 2 workers) and
5004 for dfrtp_1 (466 s on 2 workers). After the fixes of the design review
(side pins settle for the relaxed time, the data pin alone moves where it
will do) edfxtp_1 simulated 19467 trials again (its DE checks) and sdfxbp_1
5306 and then 5477 (the holds), and dfrtp_1 took every trial from the cache.
The figures come from the last runs, at run fingerprints 135eae3a
(sdfxbp_1), 9da5767c (edfxtp_1) and b0fc9e62 (dfrtp_1), and their reports in
``build/verify/extracted_c/pushout/``. Against the first runs the kit medians
moved only in sdfxbp_1's SCE hold (``D&!SCD``, 42.7 to 39.3 ps; ``!D&SCD``,
17.9 to 17.8 ps) and edfxtp_1's DE setup (49.8 to 50.2 ps) and DE hold (22.3
to 24.2 ps), and no verdict changed.

===========================  =======  ==========  ===============================  ======
Group                        Bound    Median      Kit worst                        Result
===========================  =======  ==========  ===============================  ======
sdfxbp_1 CLK->Q              10%      2.6%        10.1% (cell_rise)                pass
sdfxbp_1 CLK->Q_N            10%      3.1%        19.0% (cell_rise)                pass
sdfxbp_1 D setup (!SCE)      30 ps    31.8 ps     66.6 ps (rise, 1.5/1.5)          miss
sdfxbp_1 D hold (!SCE)       30 ps    18.2 ps     61.3 ps (fall, 0.01/1.5)         pass
sdfxbp_1 SCD setup (SCE)     30 ps    22.6 ps     68.9 ps (fall, 1.5/1.5)          pass
sdfxbp_1 SCD hold (SCE)      30 ps    14.9 ps     31.7 ps (rise, 1.5/0.01)         pass
sdfxbp_1 SCE setup (D&!SCD)  30 ps    25.2 ps     111.9 ps (fall, 1.5/0.5)         pass
sdfxbp_1 SCE hold (D&!SCD)   30 ps    39.3 ps     149.9 ps (fall, 1.5/0.5)         miss
sdfxbp_1 SCE setup (!D&SCD)  30 ps    23.8 ps     117.9 ps (rise, 0.01/0.01)       pass
sdfxbp_1 SCE hold (!D&SCD)   30 ps    17.8 ps     71.6 ps (fall, 0.01/1.5)         pass
edfxtp_1 CLK->Q              10%      4.6%        17.7% (cell_rise)                pass
edfxtp_1 D setup (DE)        30 ps    50.8 ps     161.4 ps (fall, 1.5/1.5)         miss
edfxtp_1 D hold (DE)         30 ps    33.9 ps     123.1 ps (fall, 1.5/1.5)         miss
edfxtp_1 DE setup            30 ps    50.2 ps     113.3 ps (rise, 1.5/1.5)         miss
edfxtp_1 DE hold             30 ps    24.2 ps     98.0 ps (rise, 1.5/1.5)          pass
dfrtp_1 CLK->Q               10%      6.3%        20.3% (cell_rise)                pass
dfrtp_1 RESET_B->Q clear     10%      0.6%        3.6% (cell_fall)                 pass
dfrtp_1 D setup (RESET_B)    30 ps    20.1 ps     66.5 ps (fall, 1.5/1.5)          pass
dfrtp_1 D hold (RESET_B)     30 ps    11.5 ps     35.4 ps (rise, 1.5/0.5)          pass
===========================  =======  ==========  ===============================  ======

The constraint places are clock and data slews in ns. As for the other
cells, the constraint errors are largest at the slow slews. Every table of
dfrtp_1 passes the unseen-point gate, so dfrtp_1 joins the hand-over set
(``liberty/tt``, merged into ``liberty/vetch_tt.lib``). Three constraint
tables miss the unseen-point gate after the four refinement rounds:
sdfxbp_1 SCE hold (!D&SCD) rise at -5.6 ps, edfxtp_1 D hold (DE) rise at
-6.2 ps and edfxtp_1 DE hold rise at 5.8 ps, against 5 ps. With the kit gate
misses above, sdfxbp_1 and edfxtp_1 are left out of the hand-over set and
stand on the pending list with these figures. No bound, window or glitch
fraction was changed for them. The worst unseen-point errors elsewhere are
-15.7 ps for delays (dfrtp_1 RESET_B->Q cell_fall, bound 31.8 ps), -2.8 ps for
slews (bound 6.9 ps) and 4.1 ps for constraints. The convergence sample's
largest differences are 0.88 ps for constraints (edfxtp_1) against 1 ps, and
0.71 ps for delays and slews.

The kit writes one SCE setup and one SCE hold group on sdfxbp_1, with no
``when``, while we write one group for each of the two states in which SCE
switches the state, and the kit gate compares each of ours with the kit's
one. The kit's table does not follow either state throughout. At 1.5 ns
clock and 0.5 ns data slews its SCE hold fall (-135.5 ps) lies near our
``!D&SCD`` state (-133.6 ps) and 150 ps from ``D&!SCD`` (-285.5 ps), and at
0.01 ns and 1.5 ns its SCE setup rise (390.0 ps) lies between the two
(381.9 and 415.6 ps). So the ``D&!SCD`` hold miss may partly come from a
state that the kit's table does not hold. The comparison was not changed,
and comparing the larger of the two groups point by point with the kit's
group stands on the pending list (``brief:kit_gate:when_envelope``).

Pin capacitances, the largest over the side states, are CLK 2.04 fF, D 1.80
fF, SCD 1.97 fF and SCE 4.22 fF on sdfxbp_1, CLK 2.04 fF, D 1.99 fF and DE
3.60 fF on edfxtp_1, and CLK 2.07 fF, D 2.15 fF and RESET_B 3.79 fF on
dfrtp_1.

Libraries of sdfxbp_1 and edfxtp_1 written from their first runs (run
fingerprints 65aee4c5 and 55cbbc08, before the fixes of the design review),
and of dlclkp_2 from its run at the same code, without the gates' leave-out, merged with the hand-over cells and judged by
``signoff run`` in a configuration that was not committed, passed logic for
all six cells and all 124 arc items, including the slowest side state of
every delay. OpenSTA read that merged library with no warning and Yosys read
it. That does not put the three cells in the hand-over set. The plain
flavour of the three cells was not run.

``tests/test_second_simulation_states.py`` searches the plain edfxtp_1 DE
setup at 0.01 ns clock and 0.5 ns data slews in both side states and reruns
the trials through ``ngspice -b``. Both states pass at the table's value and
the state that gave it fails 1.5 ps short, for the rising DE (Q moves) and the
falling DE (Q held by the glitch bound).

The runs after the description checks
-------------------------------------

After the result file came to record its description, the checks of
descriptions were added, the clear check joined the flip-flop layout and the
latch's capacitance trial took the side state's enable level, every target of
the six cells and of ``make sample`` was run again with the build cache of a
run of the commit before the change (0e3f4a4) made from an empty cache. That
run's libraries of dfxtp_4, dlxtn_1 and dfrtp_1 equal the committed ones in
every line but the ``comment``. The runs after the change are at run
fingerprints 39453546 (dfxtp_4), bc0042c8 (dlxtn_1), 09f48ede (dlclkp_2),
8f2cdfc9 (sdfxbp_1), da52853f (edfxtp_1) and 1ab80d57 (dfrtp_1), C-only, with
360bcc4d for the plain dfxtp_4 and 8c4902ba for the pass_fail table. Compared
field by field with the runs of 0e3f4a4, their result files and both gate
reports differ only in the inputs, fingerprint, digests, wall time, worker
count and trial split, in the new ``description`` and ``clear_check`` fields,
and in these:

- dfrtp_1 runs its clear check, one trial, planned under ``clear check``.
- dlxtn_1 simulated its D capacitance with GATE_N high, now with the latch
  closed. The rise charge gives 2.0250 fF against 2.0237 fF with the latch
  open, and the fall 2.02356 fF against 2.02351 fF, so the written D
  capacitance rose by 0.06%.

No other trial moved, no table value moved and no verdict of either gate
changed. The committed libraries of dfxtp_4, dlxtn_1 and dfrtp_1 are from
these runs.

Static timing
-------------

``sta/constraint_at.tcl`` reports the setup and hold that OpenSTA looks up
for one register input at a given clock and data slew. The unit tests write a
dfxtp_4 library with curved constraint tables and compare OpenSTA's values at
three off-grid points (the last interval of each axis included) with bilinear
interpolation worked out in the test, to 0.01 ps. A library with the two
axes exchanged gives 120.9 ps where 163.0 ps is expected at one of them.
