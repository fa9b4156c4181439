Result files
============

A characterisation run writes one JSON file a cell, at
``build/results/CONFIG/CRITERION/CELL.json``. Every time is in seconds and every
capacitance in farads, so that the Liberty writer does the only unit conversion.

Top level
---------

=================  ==========================================================
Key                Content
=================  ==========================================================
``cell``           full cell name (``sky130_fd_sc_hd__dfxtp_4``)
``corner``         corner name of the spec (``tt``)
``kit_liberty``    the kit's library of that corner (``sky130_fd_sc_hd__tt_025C_1v80``)
``config``         configuration name and its settings (corner, flavour, method, reltol,
                   tstep_ns)
``flavour``        netlist flavour (``plain`` or ``extracted_c``)
``criterion``      ``{"name": "pushout", "percent": 10}`` or ``{"name": "pass_fail"}``
``fingerprint``    sha256 over everything listed in ``inputs``
``inputs``         sha256 of each input (decks, models, package source, spec, cell
                   description, cell netlist block, ngspice version string, kit
                   Liberty of the corner, kit LEF), and the tables run
``tables``         the tables the run made, out of ``capacitance``, ``constraint`` and
                   ``delay``. The writer and the kit gate refuse a result that lacks
                   a table that the cell description declares.
``drive``          the probed settling time of each output, ``{"settle": {"Q": [[load F,
                   time s], ...]}, "probes": [...]}``, each probe with its load and the
                   lead it needed (``probe_s``)
``pins``           input pin capacitances, ``{"D": {"capacitance": F, "rise_capacitance": F,
                   "fall_capacitance": F}}``
``arcs``           list of arcs, below
``trials``         trial counts (simulated, cached)
=================  ==========================================================

Arcs
----

Each arc is one Liberty timing group.

=================  ==========================================================
Key                Content
=================  ==========================================================
``pin``            the pin that owns the timing group (Q for a delay, D for a constraint)
``related_pin``    the clock or data pin it is timed from
``timing_type``    Liberty's name (``rising_edge``, ``setup_rising``, ``hold_rising``)
``timing_sense``   for delay arcs only (``non_unate``, ``positive_unate``)
``when``           Liberty ``when`` string, or null
``group``          the kit-gate group it belongs to (``CLK->Q``, ``D:setup_rising``)
``tables``         table name to ``{"index_1": [...], "index_2": [...], "values": [[...]]}``
=================  ==========================================================

Delay tables (``cell_rise``, ``cell_fall``, ``rise_transition``,
``fall_transition``) have the input slew as ``index_1`` and the load as
``index_2``. Constraint tables (``rise_constraint``, ``fall_constraint``) have
the related (clock) slew as ``index_1`` and the constrained (data) slew as
``index_2``. ``values[i][j]`` belongs to ``index_1[i]`` and ``index_2[j]``.
Each index holds the kit's index points of the same timing group of that cell
and corner.
